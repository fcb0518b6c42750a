* Second integrator OTA

.subckt ota2 vdd vss inp inn outp outn vcm ib cms cmc

* junction areas: each diffusion strip is W/nf by 0.29 um with W/nf + 0.58 um of perimeter,
* drains on nf/2 strips ((nf + 1)/2 for odd nf) and sources on the rest

* bias, 5 uA in from the bias cell
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=4 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74   $ gm/ID 15.7 at L=4 (nfet_01v8_gmid.csv), the same density as in ota1
XM5 tail ib vss vss sky130_fd_pr__nfet_01v8 W=24 L=4 nf=8 ad=3.48 as=4.35 pd=14.32 ps=17.9   $ 2 x XMB, 10 uA
XM12 cmtail ib vss vss sky130_fd_pr__nfet_01v8 W=6 L=4 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16   $ XMB / 2, 2.5 uA for the CMFB amplifier
XMR biasload ib vss vss sky130_fd_pr__nfet_01v8 W=6 L=4 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16   $ XMB / 2, 2.5 uA into the load reference
XMRO biasout ib vss vss sky130_fd_pr__nfet_01v8 W=3 L=4 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58   $ XMB / 4, 1.25 uA into the output-stage reference
XMP biasload biasload vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=4 nf=1 ad=2.61 as=2.61 pd=9.58 ps=9.58   $ gm/ID 9.9 at L=4 (pfet_01v8_gmid.csv), one finger of XM3A

* input pair
XM1 drivep inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ gm/ID 19 at L=1 (nfet_01v8_gmid.csv); noise is divided by the first integrator's gain
XM2 driven inn tail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ matches XM1

* fixed and CMFB-controlled loads
XM3A drivep biasload vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=4 nf=1 ad=2.61 as=2.61 pd=9.58 ps=9.58   $ copy of XMP, 2.5 uA
XM4A driven biasload vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=4 nf=1 ad=2.61 as=2.61 pd=9.58 ps=9.58   $ matches XM3A
XM3B drivep cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16   $ 2 x XM13, 2.5 uA and up to 5 uA, enough to pull the first stage up at power-up
XM4B driven cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16   $ matches XM3B

* output stage
XM6 outp drivep vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16   $ gm/ID 15.7 at L=0.5 (nfet_01v8_gmid.csv), 15 uA
XM7 outn driven vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16   $ matches XM6
XMPO biasout biasout vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16   $ two 2 um fingers of XM8
XM8 outp biasout vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=2 nf=24 ad=6.96 as=7.54 pd=30.96 ps=33.54   $ 12 x XMPO, 15 uA; gm/ID 12 at L=2 (pfet_01v8_gmid.csv), vdsat 0.13 V
XM9 outn biasout vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=2 nf=24 ad=6.96 as=7.54 pd=30.96 ps=33.54   $ matches XM8

* Miller compensation
XRZP drivep zerop vss sky130_fd_pr__res_high_po W=0.69 L=8   $ 4.3 kOhm, near 1/gm of XM6
XRZN driven zeron vss sky130_fd_pr__res_high_po W=0.69 L=8   $ matches XRZP
XCCP zerop outp sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35   $ 1.2 pF, loop unity gain near 8 MHz, under the pole of R2 and Rz with the input capacitance
XCCN zeron outn sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35   $ matches XCCP

* output common-mode sense
XRSP outp cms vss sky130_fd_pr__res_high_po W=0.69 L=848.1   $ 400 kOhm, as in ota1
XRSN outn cms vss sky130_fd_pr__res_high_po W=0.69 L=848.1   $ matches XRSP
XCSP outp cms sky130_fd_pr__cap_mim_m3_1 W=7 L=7   $ 0.1 pF bypass, as in ota1
XCSN outn cms sky130_fd_pr__cap_mim_m3_1 W=7 L=7   $ matches XCSP

* CMFB amplifier
XM10 cmfb cmc cmtail vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16   $ gm/ID 20 at L=1 (nfet_01v8_gmid.csv)
XM11 cmref vcm cmtail vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16   $ matches XM10
XM13 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58   $ half of XM3B
XM14 cmref cmref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58   $ matches XM13, balances the pair's drains

.ends ota2
