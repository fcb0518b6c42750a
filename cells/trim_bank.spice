* Pulse-width trim bank

.subckt trim_bank vdd vss ta tb trim4 trim3 trim2 trim1 trim0 trim_half

* junctions: ad = as = ceil(nf/2)*(W/nf)*0.29, pd = ps = ceil(nf/2)*2*(W/nf+0.29)
* Each bit switches equal MIM on both timing nodes, so the crossing stays at vdd/2.
* The timing nodes take the bottom plates. An open bit leaves only its small top plate floating
* on the junction of its switch, which follows the timing node away from forward bias.

* inverted code for the P switches
XI4 trim4 trimb4 vdd vss trim_bank_inv
XI3 trim3 trimb3 vdd vss trim_bank_inv
XI2 trim2 trimb2 vdd vss trim_bank_inv
XI1 trim1 trimb1 vdd vss trim_bank_inv
XI0 trim0 trimb0 vdd vss trim_bank_inv
XIH trim_half trimbh vdd vss trim_bank_inv

* bit 4, 16 units a side
XCA4_0 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit of 18 fF, one LSB on each node
XCA4_1 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_2 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_3 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_4 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_5 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_6 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_7 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_8 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_9 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_10 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_11 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_12 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_13 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_14 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA4_15 a4 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XSA4 a4 trim4 vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ twice bit 3
XCB4_0 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_1 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_2 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_3 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_4 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_5 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_6 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_7 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_8 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_9 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_10 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_11 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_12 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_13 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_14 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB4_15 b4 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XSB4 b4 trimb4 vdd vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02   $ twice the N switch for the same resistance

* bit 3, 8 units a side
XCA3_0 a3 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA3_1 a3 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA3_2 a3 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA3_3 a3 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA3_4 a3 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA3_5 a3 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA3_6 a3 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA3_7 a3 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XSA3 a3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ twice bit 2
XCB3_0 b3 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB3_1 b3 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB3_2 b3 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB3_3 b3 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB3_4 b3 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB3_5 b3 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB3_6 b3 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB3_7 b3 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XSB3 b3 trimb3 vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ twice the N switch for the same resistance

* bit 2, 4 units a side
XCA2_0 a2 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA2_1 a2 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA2_2 a2 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA2_3 a2 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XSA2 a2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice bit 1, keeps R*C per bit near 1 ns
XCB2_0 b2 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB2_1 b2 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB2_2 b2 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB2_3 b2 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XSB2 b2 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ twice the N switch for the same resistance

* bit 1, 2 units a side
XCA1_0 a1 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCA1_1 a1 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XSA1 a1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XCB1_0 b1 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XCB1_1 b1 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XSB1 b1 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the N switch for the same resistance

* bit 0, 1 unit a side
XCA0_0 a0 ta sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XSA0 a0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, 1 ns against the unit
XCB0_0 b0 tb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8   $ unit
XSB0 b0 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the N switch for the same resistance

* half unit, held out during the search
XCAH ah ta sky130_fd_pr__cap_mim_m3_1 w=1.93 l=1.93   $ half unit, 8.9 fF
XSAH ah trim_half vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XCBH bh tb sky130_fd_pr__cap_mim_m3_1 w=1.93 l=1.93   $ half unit, 8.9 fF
XSBH bh trimbh vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the N switch

.ends trim_bank

.subckt trim_bank_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static code
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.92 L=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42   $ minimum, static code
.ends trim_bank_inv
