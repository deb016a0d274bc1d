* ideal biera_caparray: each half-array of plain capacitors of known values in ff, in place of the drawn one
* the plates reach their pins through rtop, an open top plate where it is large; the bottom plates
* and the summing plate also load dmy and vss, which the bench must leave out

.param s0_ap=170 s1_ap=170 s2_ap=170 s3_ap=170 s4_ap=170 s5_ap=170 s6_ap=170 sx_ap=21.25 cf_ap=212.5 rtop_ap=1m
.param s0_an=170 s1_an=170 s2_an=170 s3_an=170 s4_an=170 s5_an=170 s6_an=170 sx_an=21.25 cf_an=212.5 rtop_an=1m
.param s0_bp=170 s1_bp=170 s2_bp=170 s3_bp=170 s4_bp=170 s5_bp=170 s6_bp=170 sx_bp=21.25 cf_bp=212.5 rtop_bp=1m
.param s0_bn=170 s1_bn=170 s2_bn=170 s3_bn=170 s4_bn=170 s5_bn=170 s6_bn=170 sx_bn=21.25 cf_bn=212.5 rtop_bn=1m

.subckt ideal_half top cf s0 s1 s2 s3 s4 s5 s6 sx dmy vss
+ params: c0=170 c1=170 c2=170 c3=170 c4=170 c5=170 c6=170 cx=21.25 cfb=212.5 rtop=1m
rtop top plate {rtop}
c0 plate s0 {c0*1f}
c1 plate s1 {c1*1f}
c2 plate s2 {c2*1f}
c3 plate s3 {c3*1f}
c4 plate s4 {c4*1f}
c5 plate s5 {c5*1f}
c6 plate s6 {c6*1f}
cx plate sx {cx*1f}
cfb plate cf {cfb*1f}
cplate plate vss 30f
cdmy plate dmy 5f
cb0 s0 vss 20f
cbf cf vss 25f
.ends ideal_half

.subckt biera_caparray
+ top_ap cf_ap s0_ap s1_ap s2_ap s3_ap s4_ap s5_ap s6_ap sx_ap
+ top_an cf_an s0_an s1_an s2_an s3_an s4_an s5_an s6_an sx_an
+ top_bp cf_bp s0_bp s1_bp s2_bp s3_bp s4_bp s5_bp s6_bp sx_bp
+ top_bn cf_bn s0_bn s1_bn s2_bn s3_bn s4_bn s5_bn s6_bn sx_bn
+ dmy vss
xap top_ap cf_ap s0_ap s1_ap s2_ap s3_ap s4_ap s5_ap s6_ap sx_ap dmy vss ideal_half
+ c0={s0_ap} c1={s1_ap} c2={s2_ap} c3={s3_ap} c4={s4_ap} c5={s5_ap} c6={s6_ap} cx={sx_ap} cfb={cf_ap} rtop={rtop_ap}
xan top_an cf_an s0_an s1_an s2_an s3_an s4_an s5_an s6_an sx_an dmy vss ideal_half
+ c0={s0_an} c1={s1_an} c2={s2_an} c3={s3_an} c4={s4_an} c5={s5_an} c6={s6_an} cx={sx_an} cfb={cf_an} rtop={rtop_an}
xbp top_bp cf_bp s0_bp s1_bp s2_bp s3_bp s4_bp s5_bp s6_bp sx_bp dmy vss ideal_half
+ c0={s0_bp} c1={s1_bp} c2={s2_bp} c3={s3_bp} c4={s4_bp} c5={s5_bp} c6={s6_bp} cx={sx_bp} cfb={cf_bp} rtop={rtop_bp}
xbn top_bn cf_bn s0_bn s1_bn s2_bn s3_bn s4_bn s5_bn s6_bn sx_bn dmy vss ideal_half
+ c0={s0_bn} c1={s1_bn} c2={s2_bn} c3={s3_bn} c4={s4_bn} c5={s5_bn} c6={s6_bn} cx={sx_bn} cfb={cf_bn} rtop={rtop_bn}
.ends biera_caparray
