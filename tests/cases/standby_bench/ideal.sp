* ideal standby bench: known source currents and a known output common mode
* each source carries a current of known sign from 0.9 to 1.1 ms, from 9.3 to 10.7 ms and from 89.5 ms
* on, and busy elsewhere, so that a reading or window off by a factor of 2 in time sees busy. the
* currents are pwl sources, whose corners are all time points, so a reading between them is exact. the
* output common mode is out_cm at 100 ms and moves by out_drift every 10 ms

.param vdd=1.8
.param busy=200u out_cm=0.81 out_drift=0.01
.param vdd_1ms=40u refp_1ms=2u refn_1ms=-3u ladp_1ms=5u ladn_1ms=-1u vcm_1ms=0.2u vcmi_1ms=-0.3u
.param vdd_10ms=6u refp_10ms=-1u refn_10ms=1u ladp_10ms=0.5u ladn_10ms=-0.5u vcm_10ms=-0.1u vcmi_10ms=0.2u
.param vdd_late=0.5u refp_late=0.03u refn_late=-0.02u ladp_late=0.04u ladn_late=0.01u vcm_late=-0.005u
+ vcmi_late=0.006u

.subckt load node at1ms=0 at10ms=0 late=0
iload node 0 pwl(0 {busy} 0.8m {busy} 0.9m {at1ms} 1.1m {at1ms} 1.2m {busy}
+ 9.2m {busy} 9.3m {at10ms} 10.7m {at10ms} 10.8m {busy} 89m {busy} 89.5m {late})
.ends load

* supply and references, each loaded by its own current
vvdd vdd 0 {vdd}
xload_vdd vdd load at1ms={vdd_1ms} at10ms={vdd_10ms} late={vdd_late}
vrefp refp_src 0 1.2453125
xload_refp refp_src load at1ms={refp_1ms} at10ms={refp_10ms} late={refp_late}
vrefn refn_src 0 0.3546875
xload_refn refn_src load at1ms={refn_1ms} at10ms={refn_10ms} late={refn_late}
vladp ladp_src 0 1.2453125
xload_ladp ladp_src load at1ms={ladp_1ms} at10ms={ladp_10ms} late={ladp_late}
vladn ladn_src 0 0.3546875
xload_ladn ladn_src load at1ms={ladn_1ms} at10ms={ladn_10ms} late={ladn_late}
vvcm vcm_src 0 0.8
xload_vcm vcm_src load at1ms={vcm_1ms} at10ms={vcm_10ms} late={vcm_late}
vvcmi vcmi_src 0 0.4
xload_vcmi vcmi_src load at1ms={vcmi_1ms} at10ms={vcmi_10ms} late={vcmi_late}

.subckt ideal_outputs ref
bop outp ref v={out_cm} + {out_drift}*(time - 100m)/10m + 0.2
bon outn ref v={out_cm} + {out_drift}*(time - 100m)/10m - 0.2
.ends ideal_outputs
xdut 0 ideal_outputs
