* ideal settle bench: a differential output of known settling about vcm
* the difference is 0 until the amplification starts at 2.25 us, then amp (1 - exp(-t/tau)); late is
* added until 3 us, after the sampling edge at 2.75 us and before the final-value window, and cm is the
* output common mode less vcm. blip stands only from 2.745 to 2.755 us, so that only a reading at the
* sampling edge sees it

.param amp=1 tau=30n late=0 cm=0 blip=0

vcm_src vcm 0 0.8
bdiff diff 0 v={amp}*(1 - exp(-max(time - 2.25u, 0)/{tau})) + {late}*u(3u - time)
+ + {blip}*u(time - 2.745u)*u(2.755u - time)
bop outp 0 v=v(vcm) + {cm} + v(diff)/2
bon outn 0 v=v(vcm) + {cm} - v(diff)/2
