.subckt odila_divider vout vfb gnd
* ratio 1 : 2 from three equal units, so the ratio rests on unit matching alone
* unit 200 um of 0.35 um high-po, about 200 kOhm, 2 uA at 1.2 V
XRtop vout vfb gnd sky130_fd_pr__res_high_po_0p35 l=200
XRbot1 vfb mid gnd sky130_fd_pr__res_high_po_0p35 l=200
XRbot2 mid gnd gnd sky130_fd_pr__res_high_po_0p35 l=200

* end dummies of the interdigitated row
XRdummy1 gnd gnd gnd sky130_fd_pr__res_high_po_0p35 l=200
XRdummy2 gnd gnd gnd sky130_fd_pr__res_high_po_0p35 l=200
.ends odila_divider
