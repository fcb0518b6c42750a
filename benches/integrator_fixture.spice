* Bias and common mode of the integrator testbenches

.param vcm=0.9

* The swing runs drive the input this far past VCM, differentially, to put the OTA on its rails.
.param overdrive=0.3
.csparam drive_high={vcm + overdrive / 2}
.csparam drive_low={vcm - overdrive / 2}

* supply and common mode
vsupply vdd 0 {vdd}
vcommon vcmsource 0 {vcm}
rcommon vcmsource vcm 100

* IBIAS from the testbench reference, and the bias cell with its other loads
vreference reference 0 {reference_volts}
xreference vdd reference ibias 0 bias_reference
xbias vdd 0 ibias ib1 ib2 ibflrz ibdac bias
XMFLRZ ibflrz ibflrz 0 0 sky130_fd_pr__nfet_01v8 W=12 L=4 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74
