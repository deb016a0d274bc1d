* ideal settle bench after a wake: a differential output of known settling about vcm, and a known bias current
* the difference is 0 until the amplification starts at 14.25 us, then amp (1 - exp(-t/tau)); late is
* added until 15 us, after the sampling edge at 14.75 us and before the final-value window, and cm is the
* output common mode less vcm. blip stands only from 14.745 to 14.755 us, so that only a reading at the
* sampling edge sees it. the bias current through vsense is live while the converter runs, until 1.5 us,
* and asleep from then until the wake at 11.5 us less early, then ibias (1 - over exp(-t/tau_bias)).
* kick is added from 13 to 13.1 us

.param amp=1 tau=30n late=0 cm=0 blip=0
.param ibias=5u tau_bias=300n over=1 live=5u asleep=0 early=0 kick=0
.param wake={11.5u - early}

vcm_src vcm 0 0.8
bdiff diff 0 v={amp}*(1 - exp(-max(time - 14.25u, 0)/{tau})) + {late}*u(15u - time)
+ + {blip}*u(time - 14.745u)*u(14.755u - time)
bop outp 0 v=v(vcm) + {cm} + v(diff)/2
bon outn 0 v=v(vcm) + {cm} - v(diff)/2

* the current is set by a voltage across 100 kohm, so that the circuit stands without vsense
bbias ibias_b 0 v=1e5*({live}*u(1.5u - time) + {asleep}*u(time - 1.5u)*u({wake} - time)
+ + {ibias}*u(time - {wake})*(1 - {over}*exp(-max(time - {wake}, 0)/{tau_bias})) + {kick}*u(time - 13u)*u(13.1u - time))
vsense ibias_b ibias 0
rbias ibias 0 100k
