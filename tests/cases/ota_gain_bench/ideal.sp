* ideal open-loop gain bench: an amplifier of known piecewise-linear gain in place of biera_ota
* the differential output is glow times the input, less vos, up to 0.25 v of either sign, then gpos
* (positive) or gneg (negative) up to 0.55 v, then ghigh beyond. alive = 0 holds both outputs at vcm.
* the bench's own sources, dc loop and amplifier instance complete the circuit

.param vdd=1.8
.param glow=50k gpos=20k gneg=14k ghigh=5k vos=0 alive=1

.subckt biera_ota vdd vss inp inn outp outn vcm ibias cm_share cm_share_b cm_charge cm_charge_b
rbias ibias vss 1meg
rshare cm_share vss 1meg
rshare_b cm_share_b vss 1meg
rcharge cm_charge vss 1meg
rcharge_b cm_charge_b vss 1meg

bu u vss v=v(inp) - v(inn) - {vos}
bup up vss v=max(v(u), 0)
bun un vss v=max(-v(u), 0)
bpos pos vss v={glow}*min(v(up), {0.25/glow}) + {gpos}*min(max(v(up) - {0.25/glow}, 0), {0.3/gpos})
+ + {ghigh}*max(v(up) - {0.25/glow} - {0.3/gpos}, 0)
bneg neg vss v={glow}*min(v(un), {0.25/glow}) + {gneg}*min(max(v(un) - {0.25/glow}, 0), {0.3/gneg})
+ + {ghigh}*max(v(un) - {0.25/glow} - {0.3/gneg}, 0)
bop outp vss v=v(vcm) + {alive}*(v(pos) - v(neg))/2
bon outn vss v=v(vcm) - {alive}*(v(pos) - v(neg))/2
.ends biera_ota
