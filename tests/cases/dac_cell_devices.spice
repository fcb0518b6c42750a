* dac_cell devices for the noise grouping tests
.subckt dac_cell vdd vss ib up upb dn dnb dump dumpb vgp vgn vcm
XMNS2 xno ng sno vss sky130_fd_pr__nfet_01v8 W=320 L=4 nf=20
XRNO1 sno vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1
XMPS2 xpo pg spo spo sky130_fd_pr__pfet_01v8 W=1600 L=1 nf=80
XRFN ngr ng vss sky130_fd_pr__res_high_po w=0.69 l=25.2
XCFN1 ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X17 no up
+ vgp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15
.ends dac_cell
.subckt other a b
XMNS2 a b sno b sky130_fd_pr__nfet_01v8 W=1 L=1
.ends other
