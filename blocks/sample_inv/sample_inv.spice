* sample_inv -- 3.3 V inverter, sample cell for the soslice sign-off flow
* pins:
*   in   input  (0 .. VDD)
*   out  output (0 .. VDD)
*   vdd  supply 3.3 V (2.97 .. 3.63 V)
*   vss  ground
.subckt sample_inv in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends sample_inv
