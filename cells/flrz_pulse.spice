* FLRZ pulse generator

* junctions: ad = as = ceil(nf/2)*(W/nf)*0.29, pd = ps = ceil(nf/2)*2*(W/nf+0.29)

.subckt flrz_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum device
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.92 L=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42   $ 2.2 Wn for equal edges (inverter_delay.csv)
.ends flrz_inv

.subckt flrz_inv_strong a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.1 ns into 50 fF of switch gates (inverter_delay.csv)
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=4.4 L=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38   $ 2.2 Wn
.ends flrz_inv_strong

.subckt flrz_inv_slow a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L=1 for about 0.35 ns a stage (inverter_delay.csv)
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.92 L=1 ad=0.2668 as=0.2668 pd=2.42 ps=2.42   $ as XMN
.ends flrz_inv_slow

.subckt flrz_nor2 a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum device
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum device
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 W=1.84 L=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26   $ twice the inverter's, two in series
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 W=1.84 L=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26   $ as XMPA
.ends flrz_nor2

.subckt flrz_nand2 a b y vdd vss
XMNA y a mid vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives a switch gate, two in series
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as XMNA
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 1.1 Wn, since the series N pair is twice as slow
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ as XMPA
.ends flrz_nand2

.subckt flrz_rc_delay in out vdd vss
XBUF in inb vdd vss flrz_inv
XR inb slow vss sky130_fd_pr__res_high_po w=0.69 l=115.5   $ 55k
XC slow vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ 100 fF, 5.5 ns with 55k for a 6 ns start delay
XOUTN out slow vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ four minimum devices: a minimum inverter's threshold mismatch on the slow edge moved the start against the replica by 0.32 ns rms
XOUTP out slow vdd vdd sky130_fd_pr__pfet_01v8 W=3.68 L=0.15 ad=1.0672 as=1.0672 pd=7.94 ps=7.94   $ 2.2 Wn
.ends flrz_rc_delay

.subckt flrz_dff d ck q vdd vss
XCKB ck ckb vdd vss flrz_inv
XCKD ckb ckd vdd vss flrz_inv

* master, open while ck is low
XTMN d ckb m1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum transmission gate
XTMP d ckd m1 vdd sky130_fd_pr__pfet_01v8 W=0.92 L=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42   $ minimum transmission gate
XM1 m1 m2 vdd vss flrz_inv
XM2 m2 m3 vdd vss flrz_inv
XTFN m3 ckd m1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum keeper gate
XTFP m3 ckb m1 vdd sky130_fd_pr__pfet_01v8 W=0.92 L=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42   $ minimum keeper gate

* slave, open while ck is high
XTSN m2 ckd s1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum transmission gate
XTSP m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 W=0.92 L=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42   $ minimum transmission gate
XS1 s1 q vdd vss flrz_inv
XS2 q s3 vdd vss flrz_inv
XTGN s3 ckb s1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum keeper gate
XTGP s3 ckd s1 vdd sky130_fd_pr__pfet_01v8 W=0.92 L=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42   $ minimum keeper gate
.ends flrz_dff

.subckt flrz_pulse vdd vss clk d db strobe ib ta tb up upb dn dnb dump dumpb pulse strobe_d too_long

* start delay and one-shot on the rising edge
* The falling clock edge runs down the same chain, but set needs x high and xdel still low,
* which only a rising edge gives, so the clock's low-going edge never reaches the latch.
XDLY clk x vdd vss flrz_rc_delay
XXB x xb vdd vss flrz_inv
XOS1 x os1 vdd vss flrz_inv_slow
XOS2 os1 os2 vdd vss flrz_inv_slow
XOS3 os2 os3 vdd vss flrz_inv_slow
XOS4 os3 xdel vdd vss flrz_inv_slow
XSET xb xdel set vdd vss flrz_nor2

* run latch, set by the one-shot and reset by the comparator; its own reset empties the pair
XLQB set q qb vdd vss flrz_nor2
XLQ cmp qb q vdd vss flrz_nor2

* switch drivers
XRUNB q runb vdd vss flrz_inv_strong
XRUN qb run vdd vss flrz_inv_strong

* timing pair: ta charges from vss, tb discharges from vdd
XSWA vdd runb ra vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 0.3 kOhm, 0.2% of the timing resistor
XRA1 ra ra1 vss sky130_fd_pr__res_high_po w=0.69 l=72.24   $ quarter of the timing resistor
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.69 l=72.24   $ quarter of the timing resistor
XRA3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.69 l=72.24   $ quarter of the timing resistor
XRA4 ra3 ta vss sky130_fd_pr__res_high_po w=0.69 l=72.24   $ quarter of the timing resistor
XCA ta vss sky130_fd_pr__cap_mim_m3_1 w=12.63 l=12.63   $ fixed part of the timing capacitance, with the drawn wiring; sets the span with the bank
XRSA ta rsta vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ empties 1 pF in a few ns
XSWB rb run vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 0.3 kOhm, as XSWA
XRB1 rb rb1 vss sky130_fd_pr__res_high_po w=0.69 l=72.24   $ quarter of the timing resistor
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=72.24   $ quarter of the timing resistor
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=72.24   $ quarter of the timing resistor
XRB4 rb3 tb vss sky130_fd_pr__res_high_po w=0.69 l=72.24   $ quarter of the timing resistor
XCB tb vdd sky130_fd_pr__cap_mim_m3_1 w=12.63 l=12.63   $ as XCA
XRSB tb rstb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fills 1 pF in a few ns

* Release the pair at once when the latch sets, but empty it only once the latch has been reset
* for four slow stages. Emptied at once, the pair pulled the comparator back across its threshold
* while the latch was still flipping, and the latch could fall back and stretch the pulse.
XQD1 q qd1 vdd vss flrz_inv_slow
XQD2 qd1 qd2 vdd vss flrz_inv_slow
XQD3 qd2 qd3 vdd vss flrz_inv_slow
XQD4 qd3 qd vdd vss flrz_inv_slow
XRSTA q qd rsta vdd vss flrz_nor2
XRSTB rsta rstb vdd vss flrz_inv

* comparator bias, 1 uA units
XMBD ib ib vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74   $ five units sink ib, gm/ID 17 at L=2 (nfet_01v8_gmid.csv)
XMT1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=12 ad=3.48 as=3.48 pd=27.48 ps=27.48   $ 12 uA preamplifier tail
XMT2 tail2 ib vss vss sky130_fd_pr__nfet_01v8 W=32 L=2 nf=16 ad=4.64 as=4.64 pd=36.64 ps=36.64   $ 16 uA, slews o2 and its 12 fF of drawn wiring in under 1 ns
XMT3 o3 ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 nf=6 ad=1.74 as=1.74 pd=13.74 ps=13.74   $ 6 uA output sink

* Preamplifier. Its single pole of about 5 ns sets the noise bandwidth, and comes from the 100k loads
* against the gates and about 28 fF of drawn wiring on pa and pb, so no load capacitor is fitted.
XMPA pa ta tail1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.25 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gm/ID 21 at 6 uA for low noise (nfet_01v8_gmid.csv), small gate because its charge on ta moves the width with vdd
XMPB pb tb tail1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.25 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XMPA
XRLA vdd pa vss sky130_fd_pr__res_high_po w=0.69 l=210.9   $ 100k, 0.6 V at balance and a gain of 12
XRLB vdd pb vss sky130_fd_pr__res_high_po w=0.69 l=210.9   $ as XRLA

* second stage
XM3 d3 pa tail2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 8 uA each side, small gate on pa
XM4 o2 pb tail2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XM3
XM5 d3 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ L=0.15 keeps d3 above tail2 at ss and 1.62 V
XM6 o2 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XM5

* output stage and buffers
XM7 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=1.74 pd=13.74 ps=13.74   $ 1.5 of XM5, 6 uA at balance against the sink
XCO1 o3 co1 vdd vss flrz_inv
XCO2 co1 cmp vdd vss flrz_inv

* internal pulse and its delayed copy for make-before-break steering
XP1 q p1 vdd vss flrz_inv
XP2 p1 p vdd vss flrz_inv
XPD1 p pd1 vdd vss flrz_inv_slow
XPD2 pd1 pd vdd vss flrz_inv_slow

* steering gates
XWIDEB p pd wideb vdd vss flrz_nor2
XWIDE wideb wide vdd vss flrz_inv
XUPB wide d upb vdd vss flrz_nand2
XUP upb up vdd vss flrz_inv_strong
XDNB wide db dnb vdd vss flrz_nand2
XDN dnb dn vdd vss flrz_inv_strong
XDUMP p pd dump vdd vss flrz_nand2
XDUMPB dump dumpb vdd vss flrz_inv_strong

* pulse output
XPO1 p po1 vdd vss flrz_inv
XPO2 po1 pulse vdd vss flrz_inv_strong

* strobe replica of the start path, with the same gates and loads
XSDLY strobe sx vdd vss flrz_rc_delay
XSXB sx sxb vdd vss flrz_inv
XSXL sx sxl vdd vss flrz_inv_slow
XSSET sxb vss sset vdd vss flrz_nor2
XSQB sset vss sqb vdd vss flrz_nor2
XSQBL sqb sqbl vdd vss flrz_inv_strong
XSQ vss sqb sq vdd vss flrz_nor2
XSQL sq sql vdd vss flrz_inv_strong
XSP1 sq sp1 vdd vss flrz_inv

* Load sq with copies of the gates that q drives (XQD1, XRSTA, XLQB), and sck below with copies of
* those that p drives, because without them the drawn replica ran 0.33 ns ahead of the start path
* and the search judged that much short.
XSQD1 sq sqd1 vdd vss flrz_inv_slow
XSQD2 sq vss sqd2 vdd vss flrz_nor2
XSQD3 vss sq sqd3 vdd vss flrz_nor2
XSP2 sp1 sck vdd vss flrz_inv

* copies of p's loads XPD1, XWIDEB and XDUMP
XSLD1 sck sld1 vdd vss flrz_inv_slow
XSLD2 sck vss sld2 vdd vss flrz_nor2
XSLD3 sck vdd sld3 vdd vss flrz_nand2

* sampling flip-flop beside the replica
XFF p sck late vdd vss flrz_dff
XTL1 late tl1 vdd vss flrz_inv
XTL2 tl1 too_long vdd vss flrz_inv_strong
XSO1 sck so1 vdd vss flrz_inv
XSO2 so1 strobe_d vdd vss flrz_inv_strong

.ends flrz_pulse
