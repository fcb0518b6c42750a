* First integrator OTA

.subckt ota1 vdd vss inp inn outp outn vcm ib cms cmc

* junction areas: each diffusion strip is W/nf by 0.29 um with W/nf + 0.58 um of perimeter,
* drains on nf/2 strips ((nf + 1)/2 for odd nf) and sources on the rest

* bias, 10 uA in from the bias cell
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=24 L=4 nf=8 ad=3.48 as=4.35 pd=14.32 ps=17.9   $ gm/ID 15.7 at L=4 (nfet_01v8_gmid.csv), vdsat 0.11 V leaves the tail in saturation at slow
XM5 tail ib vss vss sky130_fd_pr__nfet_01v8 W=72 L=4 nf=24 ad=10.44 as=11.31 pd=42.96 ps=46.54   $ 3 x XMB, 30 uA; L=4 keeps the tail's conductance out of the common-mode loop through C1
XM12 cmtail ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=4 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74   $ XMB / 2, 5 uA for the CMFB amplifier
XMR biasload ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=4 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74   $ XMB / 2, 5 uA into the load reference
XMRO biasout ib vss vss sky130_fd_pr__nfet_01v8 W=6 L=4 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16   $ XMB / 4, 2.5 uA into the output-stage reference

* load reference, degenerated like the loads so that the ratio holds
XRDR vdd sourcer vss sky130_fd_pr__res_high_po W=0.69 L=84   $ 40 kOhm, 0.2 V at 5 uA
XMP biasload biasload sourcer vdd sky130_fd_pr__pfet_01v8 W=18 L=4 nf=2 ad=2.61 as=5.22 pd=9.58 ps=19.16   $ gm/ID 9.9 at L=4 (pfet_01v8_gmid.csv), 9 um fingers as in XM3A

* input pair
XM1 drivep inp tail vss sky130_fd_pr__nfet_01v8 W=192 L=2 nf=16 ad=27.84 as=31.32 pd=100.6 ps=113.2   $ 384 um2 gate for 4.8 uVrms of flicker each at 100 C; gm/ID 22 at L=2 (nfet_01v8_gmid.csv)
XM2 driven inn tail vss sky130_fd_pr__nfet_01v8 W=192 L=2 nf=16 ad=27.84 as=31.32 pd=100.6 ps=113.2   $ matches XM1

* fixed loads
XRDP vdd sourcep vss sky130_fd_pr__res_high_po W=0.69 L=41.6   $ 20 kOhm, gm*R = 2 cuts XM3A's flicker ninefold
XRDN vdd sourcen vss sky130_fd_pr__res_high_po W=0.69 L=41.6   $ matches XRDP
XM3A drivep biasload sourcep vdd sky130_fd_pr__pfet_01v8 W=36 L=4 nf=4 ad=5.22 as=7.83 pd=19.16 ps=28.74   $ 2 x XMP, 10 uA; gm/ID 9.9 at L=4 keeps its share of the input noise low
XM4A driven biasload sourcen vdd sky130_fd_pr__pfet_01v8 W=36 L=4 nf=4 ad=5.22 as=7.83 pd=19.16 ps=28.74   $ matches XM3A

* CMFB-controlled loads
XM3B drivep cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ 2 x XM13, 5 uA and up to 10 uA, which outruns the pair's 15 uA together with XM3A at power-up
XM4B driven cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ matches XM3B

* output stage
XM6 outp drivep vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=13.16 ps=19.74   $ gm/ID 15.7 at L=0.5 (nfet_01v8_gmid.csv), short for a small load on the first stage
XM7 outn driven vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=13.16 ps=19.74   $ matches XM6
XMPO biasout biasout vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58   $ one 4 um finger of XM8
XM8 outp biasout vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=2 nf=24 ad=13.92 as=15.08 pd=54.96 ps=59.54   $ 24 x XMPO, 60 uA covers 46 uA of peak load at fast; vdsat 0.17 V (pfet_01v8_gmid.csv) for 1.3 V out at 1.62 V
XM9 outn biasout vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=2 nf=24 ad=13.92 as=15.08 pd=54.96 ps=59.54   $ matches XM8

* Miller compensation
XRZP drivep zerop vss sky130_fd_pr__res_high_po W=0.69 L=4.5   $ 2.6 kOhm puts the zero near the output pole, tuned in stab1 at fast
XRZN driven zeron vss sky130_fd_pr__res_high_po W=0.69 L=4.5   $ matches XRZP
XCCP zerop outp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5   $ 1.53 pF, loop unity gain near 30 MHz
XCCN zeron outn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5   $ matches XCCP

* output common-mode sense
XRSP outp cms vss sky130_fd_pr__res_high_po W=0.69 L=848.1   $ 400 kOhm, twice R2, loads the output little
XRSN outn cms vss sky130_fd_pr__res_high_po W=0.69 L=848.1   $ matches XRSP
XCSP outp cms sky130_fd_pr__cap_mim_m3_1 W=7 L=7   $ 0.1 pF bypass, zero at 4 MHz in the CMFB loop
XCSN outn cms sky130_fd_pr__cap_mim_m3_1 W=7 L=7   $ matches XCSP

* CMFB amplifier
XM10 cmfb cmc cmtail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ gm/ID 20 at L=1 (nfet_01v8_gmid.csv) for CMFB loop gain
XM11 cmref vcm cmtail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ matches XM10
XM13 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58   $ short, so the cmfb node pole stays well above the CMFB unity gain
XM14 cmref cmref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58   $ matches XM13, balances the pair's drains

.ends ota1
