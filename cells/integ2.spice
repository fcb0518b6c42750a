* Second integrator

.subckt integ2 vdd vss inp inn outp outn vcm ib

* input resistors
XR2P inp vgp vss sky130_fd_pr__res_high_po W=0.69 L=423.5   $ 200 kOhm
XR2N inn vgn vss sky130_fd_pr__res_high_po W=0.69 L=423.5   $ matches XR2P

* zero resistors
XRZP vgp zp vss sky130_fd_pr__res_high_po W=0.69 L=153.9   $ 73 kOhm
XRZN vgn zn vss sky130_fd_pr__res_high_po W=0.69 L=153.9   $ matches XRZP

* C2, 3.84 pF a side as four 0.96 pF plates
XC2P1 zp outp sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77   $ 0.96 pF
XC2P2 zp outp sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77   $ 0.96 pF
XC2P3 zp outp sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77   $ 0.96 pF
XC2P4 zp outp sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77   $ 0.96 pF
XC2N1 zn outn sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77   $ 0.96 pF
XC2N2 zn outn sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77   $ 0.96 pF
XC2N3 zn outn sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77   $ 0.96 pF
XC2N4 zn outn sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77   $ 0.96 pF

* inverting, as in integ1
XOTA vdd vss vgn vgp outp outn vcm ib cm cm ota2

.ends integ2
