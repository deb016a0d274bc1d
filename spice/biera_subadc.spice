* biera_subadc: 3-bit flash with input multiplexer
.subckt biera_subadc vdd vss vinp vinn outp outn vladp vladn vcm mux_in mux_out c_gate c_sig c_tap strobe
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 lad_pd

* control drivers
* each control is inverted once for en_b and again for en
xd_mux_in_b mux_in mux_in_delay2 vss vss vdd vdd mux_in_b sky130_fd_sc_hd__nor2_1 $ two multiplexer gates and the next inverter
xd_mux_in mux_in_b vss vss vdd vdd mux_in_en sky130_fd_sc_hd__inv_2 $ two multiplexer gates
xd_mux_out_b mux_out vss vss vdd vdd mux_out_b sky130_fd_sc_hd__inv_1 $ two multiplexer gates and the next inverter
xd_mux_out mux_out_b vss vss vdd vdd mux_out_en sky130_fd_sc_hd__inv_2 $ two multiplexer gates
xd_c_gate_b c_gate vss vss vdd vdd c_gate_b sky130_fd_sc_hd__inv_2 $ 14 small gates and the wire
xd_c_gate c_gate_b vss vss vdd vdd c_gate_en sky130_fd_sc_hd__inv_4 $ sharp sampling edge
xd_c_sig_b c_sig c_sig_delay2 vss vss vdd vdd c_sig_b sky130_fd_sc_hd__nor2_2 $ 14 gates of 2 um and the wire
xd_c_sig c_sig_b vss vss vdd vdd c_sig_en sky130_fd_sc_hd__inv_4 $ 14 gates of 1 um and the wire
xd_c_tap_b c_tap vss vss vdd vdd c_tap_b sky130_fd_sc_hd__inv_4 $ 14 gates of 9 um, about 0.5 pf
xd_c_tap c_tap_b vss vss vdd vdd c_tap_en sky130_fd_sc_hd__inv_4 $ 14 gates of 3 um and the wire
xd_strobe_b strobe vss vss vdd vdd strobe_b sky130_fd_sc_hd__inv_2 $ drives the strobe buffer only
xd_strobe strobe_b vss vss vdd vdd clk sky130_fd_sc_hd__inv_4 $ seven tails and reset gates, edge near 1 ns at ss
xd_lad_on lad_pd vss vss vdd vdd lad_on sky130_fd_sc_hd__inv_1 $ ladder nmos switch and the next inverter
xd_lad_off lad_on vss vss vdd vdd lad_off sky130_fd_sc_hd__inv_2 $ 0.1 pf of ladder pmos switch

* late release
* the input switches of the multiplexer and the comparators' signal switches close with their
* control but open about 1.5 ns after it falls, behind the comparator gates that sample on that edge
xdly1_mux_in mux_in vss vss vdd vdd mux_in_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2_mux_in mux_in_delay1 vss vss vdd vdd mux_in_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xdly1_c_sig c_sig vss vss vdd vdd c_sig_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2_c_sig c_sig_delay1 vss vss vdd vdd c_sig_delay2 sky130_fd_sc_hd__dlygate4sd3_1

* input multiplexer
xmip vinp busp mux_in_en mux_in_b vdd vss biera_tgate wn=4 wp=8 $ well below the 1 kohm source with 0.7 pf of bus
xmin vinn busn mux_in_en mux_in_b vdd vss biera_tgate wn=4 wp=8 $ well below the 1 kohm source with 0.7 pf of bus
xmop outp busp mux_out_en mux_out_b vdd vss biera_tgate wn=4 wp=8 $ matches the input path
xmon outn busn mux_out_en mux_out_b vdd vss biera_tgate wn=4 wp=8 $ matches the input path

* ladder power-down, a switch at each end
* together about 125 ohm at ss, 1.62 v, 0.35 % of the ladder: the outer thresholds close in by 2.6 mv
xlad_top vladp lad_off ladder_top vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xlad_bottom vladn lad_on ladder_bottom vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xladder ladder_top ladder_bottom t0 t1 t2 t3 t4 t5 t6 vss biera_ladder

* comparator k compares against (k - 3) x 250 mv with taps t(k) and t(6 - k)
xcmp0 vdd vss vcm busp busn t0 t6 c_gate_en c_gate_b c_sig_en c_sig_b c_tap_en c_tap_b clk cmp0 biera_comparator
xcmp1 vdd vss vcm busp busn t1 t5 c_gate_en c_gate_b c_sig_en c_sig_b c_tap_en c_tap_b clk cmp1 biera_comparator
xcmp2 vdd vss vcm busp busn t2 t4 c_gate_en c_gate_b c_sig_en c_sig_b c_tap_en c_tap_b clk cmp2 biera_comparator
xcmp3 vdd vss vcm busp busn t3 t3 c_gate_en c_gate_b c_sig_en c_sig_b c_tap_en c_tap_b clk cmp3 biera_comparator
xcmp4 vdd vss vcm busp busn t4 t2 c_gate_en c_gate_b c_sig_en c_sig_b c_tap_en c_tap_b clk cmp4 biera_comparator
xcmp5 vdd vss vcm busp busn t5 t1 c_gate_en c_gate_b c_sig_en c_sig_b c_tap_en c_tap_b clk cmp5 biera_comparator
xcmp6 vdd vss vcm busp busn t6 t0 c_gate_en c_gate_b c_sig_en c_sig_b c_tap_en c_tap_b clk cmp6 biera_comparator

* wire estimates
cw_busp busp vss 100f
cw_busn busn vss 100f
cw_t0 t0 vss 20f
cw_t1 t1 vss 20f
cw_t2 t2 vss 20f
cw_t3 t3 vss 20f
cw_t4 t4 vss 20f
cw_t5 t5 vss 20f
cw_t6 t6 vss 20f
cw_clk clk vss 50f
cw_c_gate_en c_gate_en vss 50f
cw_c_gate_b c_gate_b vss 50f
cw_c_sig_en c_sig_en vss 50f
cw_c_sig_b c_sig_b vss 50f
cw_c_tap_en c_tap_en vss 50f
cw_c_tap_b c_tap_b vss 50f
cw_mux_in_delay2 mux_in_delay2 vss 5f
cw_c_sig_delay2 c_sig_delay2 vss 5f
cw_lad_on lad_on vss 20f
cw_lad_off lad_off vss 20f
.ends biera_subadc
