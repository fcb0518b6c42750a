* First integrator

.subckt integ1 vdd vss inp inn vgp vgn outp outn vcm ib

* input resistors
XRINP inp vgp vss sky130_fd_pr__res_high_po W=1.41 L=215.87   $ 50 kOhm, wide for matching and a small head share
XRINN inn vgn vss sky130_fd_pr__res_high_po W=1.41 L=215.87   $ matches XRINP

* C1, 10 pF a side as eight 1.25 pF plates
XC1P1 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1P2 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1P3 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1P4 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1P5 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1P6 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1P7 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1P8 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1N1 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1N2 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1N3 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1N4 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1N5 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1N6 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1N7 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF
XC1N8 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85   $ 1.25 pF

* The summing node vgp drives the OTA's inverting input and C1 returns from outp, so a
* current pushed into vgp moves outp down and the integrator inverts.
XOTA vdd vss vgn vgp outp outn vcm ib cm cm ota1

.ends integ1
