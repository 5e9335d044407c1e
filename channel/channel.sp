* Lane channel, stripline with packages and vias

* Loss cell for one tenth of a stripline leg
.subckt channel_cell a b

* Skin effect, R rising as the root of f
rdc a s0 0.488          ; copper at DC
rsk1 s0 s1 5.36         ; corner 150 MHz
lsk1 s0 s1 5.69n
rsk2 s1 s2 3.90         ; corner 800 MHz
lsk2 s1 s2 0.776n
rsk3 s2 s3 19.5         ; corner 4 GHz
lsk3 s2 s3 0.776n
lcell s3 b 0.3n         ; brings the cell to 50 ohm near 1 GHz

* Dielectric loss, G rising with f
rdl1 b d1 400           ; corner 600 MHz
cdl1 d1 0 0.663p
rdl2 b d2 85            ; corner 4 GHz
cdl2 d2 0 0.468p
.ends channel_cell

* One stripline leg, loss cells spread between lossless lines
.subckt channel_line a b

* Keep rel=10 on the lines. At the default of 1 they set a breakpoint at every small
* slope change, and a 150 ns bench took six times the CPU.
t0 a 0 m0 0 z0=50 td=185p rel=10
x1 m0 c1 channel_cell
t1 c1 0 m1 0 z0=50 td=370p rel=10
x2 m1 c2 channel_cell
t2 c2 0 m2 0 z0=50 td=370p rel=10
x3 m2 c3 channel_cell
t3 c3 0 m3 0 z0=50 td=370p rel=10
x4 m3 c4 channel_cell
t4 c4 0 m4 0 z0=50 td=370p rel=10
x5 m4 c5 channel_cell
t5 c5 0 m5 0 z0=50 td=370p rel=10
x6 m5 c6 channel_cell
t6 c6 0 m6 0 z0=50 td=370p rel=10
x7 m6 c7 channel_cell
t7 c7 0 m7 0 z0=50 td=370p rel=10
x8 m7 c8 channel_cell
t8 c8 0 m8 0 z0=50 td=370p rel=10
x9 m8 c9 channel_cell
t9 c9 0 m9 0 z0=50 td=370p rel=10
x10 m9 c10 channel_cell
t10 c10 0 b 0 z0=50 td=185p rel=10
.ends channel_line

.subckt channel vin_p vin_n agg_in_p agg_in_n vout_p vout_n agg_out_p agg_out_n

* Victim p leg
lpn_vp vin_p pn_vp 2n   ; bond wire and package trace
cpn_vp pn_vp 0 0.8p     ; package trace and ball
lvn_vp pn_vp vn_vp 0.5n ; board via
cvn_vp vn_vp 0 0.35p    ; via pad and antipad
xline_vp vn_vp vf_vp channel_line
cvf_vp vf_vp 0 0.35p
lvf_vp vf_vp pf_vp 0.5n
cpf_vp pf_vp 0 0.8p
lpf_vp pf_vp vout_p 2n

* Victim n leg
lpn_vn vin_n pn_vn 2n
cpn_vn pn_vn 0 0.8p
lvn_vn pn_vn vn_vn 0.5n
cvn_vn vn_vn 0 0.35p
xline_vn vn_vn vf_vn channel_line
cvf_vn vf_vn 0 0.35p
lvf_vn vf_vn pf_vn 0.5n
cpf_vn pf_vn 0 0.8p
lpf_vn pf_vn vout_n 2n

* Aggressor p leg
lpn_ap agg_in_p pn_ap 2n
cpn_ap pn_ap 0 0.8p
lvn_ap pn_ap vn_ap 0.5n
cvn_ap vn_ap 0 0.35p
xline_ap vn_ap vf_ap channel_line
cvf_ap vf_ap 0 0.35p
lvf_ap vf_ap pf_ap 0.5n
cpf_ap pf_ap 0 0.8p
lpf_ap pf_ap agg_out_p 2n

* Aggressor n leg
lpn_an agg_in_n pn_an 2n
cpn_an pn_an 0 0.8p
lvn_an pn_an vn_an 0.5n
cvn_an vn_an 0 0.35p
xline_an vn_an vf_an channel_line
cvf_an vf_an 0 0.35p
lvf_an vf_an pf_an 0.5n
cpf_an pf_an 0 0.8p
lpf_an pf_an agg_out_n 2n

* Couple the pairs only in the packages and vias. Along a homogeneous stripline the
* inductive and capacitive far-end terms cancel.

* Package coupling, victim p beside aggressor n
kpn_vp_an lpn_vp lpn_an 0.67   ; bond wires side by side, FEXT -28 dB at 1 GHz
cmpn_vp_an pn_vp pn_an 0.02p
kpf_vp_an lpf_vp lpf_an 0.67
cmpf_vp_an pf_vp pf_an 0.02p

* Package coupling, victim n beside aggressor p
kpn_vn_ap lpn_vn lpn_ap 0.67
cmpn_vn_ap pn_vn pn_ap 0.02p
kpf_vn_ap lpf_vn lpf_ap 0.67
cmpf_vn_ap pf_vn pf_ap 0.02p

* Via coupling
kvn_vp_an lvn_vp lvn_an 0.5
cmvn_vp_an vn_vp vn_an 0.02p
kvf_vp_an lvf_vp lvf_an 0.5
cmvf_vp_an vf_vp vf_an 0.02p
kvn_vn_ap lvn_vn lvn_ap 0.5
cmvn_vn_ap vn_vn vn_ap 0.02p
kvf_vn_ap lvf_vn lvf_ap 0.5
cmvf_vn_ap vf_vn vf_ap 0.02p
.ends channel
