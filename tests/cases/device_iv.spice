* device_iv: currents of every kit device the reduced library holds, at a few bias points.
* Used by tests/models.test with @LIB@ set to the reduced and to the full kit library.
.lib "@LIB@" @CORNER@
.temp @TEMP@
vd d 0 3.3
vg g 0 1.2
vs s 0 0
vdp dp 0 0
vgp gp 0 2.0
vb vdd 0 3.3
vr r1 0 1.0
xn1 d g s s sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xn2 d g s s sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2
xp1 dp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xp2 dp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2
xr1 vdd r1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
xr2 vdd r1 0 sky130_fd_pr__res_high_po w=0.35 l=10
* the bandgap's parasitic PNP (models_bjt.spice, issue 21): diode-connected, emitter fed 8 uA
ie 0 e1 8u
xq1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
setseed 7
let k = 0
while k < 2
  reset
  op
  echo RESULT idn $&i(vd)
  echo RESULT idp $&i(vdp)
  echo RESULT ir $&i(vr)
  echo RESULT vbe $&v(e1)
  dc vg 0 3.3 1.1
  let s1 = i(vd)[1]
  let s3 = i(vd)[3]
  echo RESULT idn_sweep1 $&s1
  echo RESULT idn_sweep3 $&s3
  let k = k + 1
end
.endc
.end
