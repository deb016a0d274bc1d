* ideal thresholds bench: seven comparators with known threshold errors
* comparator k compares the pair that path selects with its threshold, (k - 3) 0.25 v plus its error,
* and holds its decision only for 5 ns either side of the bench's read instant in window k, half a
* cycle after the register edge. elsewhere its output is low, so that a reading at another instant
* drives the search to the top of its range

.param vdd=1.8
.param error0=0 error1=0 error2=0 error3=0 error4=0 error5=0 error6=0 late=0
.param tread={t0+(track+5)*tc+25n+late}

.subckt ideal_comparator out inp inn outp outn params: threshold=0 when=0
vvalid valid 0 pulse(0 1 {when-5n} 0.1n 0.1n {10n-0.1n})
bout out 0 v={vdd}*v(valid)*((1-{path})*(v(inp)-v(inn)) + {path}*(v(outp)-v(outn)) > {threshold} ? 1 : 0)
.ends ideal_comparator

* signal sources, 1 kohm a side
vsp vsp_src 0 pwl(0 {vincm} 1 {vincm})
rsp vsp_src vinp 1k
vsn vsn_src 0 pwl(0 {vincm} 1 {vincm})
rsn vsn_src vinn 1k
vop vop_src 0 pwl(0 {ocm} 1 {ocm})
rop vop_src outp 1k
von von_src 0 pwl(0 {ocm} 1 {ocm})
ron von_src outn 1k

* comparators
xcmp0 cmp0 vinp vinn outp outn ideal_comparator threshold={-0.75+error0} when={tread}
xcmp1 cmp1 vinp vinn outp outn ideal_comparator threshold={-0.5+error1} when={tread+win}
xcmp2 cmp2 vinp vinn outp outn ideal_comparator threshold={-0.25+error2} when={tread+2*win}
xcmp3 cmp3 vinp vinn outp outn ideal_comparator threshold={error3} when={tread+3*win}
xcmp4 cmp4 vinp vinn outp outn ideal_comparator threshold={0.25+error4} when={tread+4*win}
xcmp5 cmp5 vinp vinn outp outn ideal_comparator threshold={0.5+error5} when={tread+5*win}
xcmp6 cmp6 vinp vinn outp outn ideal_comparator threshold={0.75+error6} when={tread+6*win}
