* StrongARM quantizer

.subckt quantizer vdd vss inp inn clk d db dout

* junction areas: each diffusion strip is W/nf by 0.29 um, drains on the inner strips

* clocked tail
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08   $ half the pair's width slows the tail edge and the common-mode kick, 1.8 ns at slow

* input pair
XM1 midp inp tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58   $ small Cgs and Cgd for low kickback, offset left to the loop
XM2 midn inn tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58   $ matches XM1

* regenerative pair
XM3 setb resetb midp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58   $ as wide as the pair, keeps the output nodes light
XM4 resetb setb midn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58   $ matches XM3
XM5 setb resetb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58   $ restores the losing side to vdd within the decision time
XM6 resetb setb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58   $ matches XM5

* Reset only the outputs. The pair's drains then precharge through XM3 and XM4 to about one
* threshold below vdd, which cuts their swing and the charge kicked back into the inputs.
XM7 setb clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1 ps=1   $ minimum, the reset phase lasts tens of ns
XM8 resetb clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1 ps=1   $ matches XM7
XM9 midp clk midn vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1 ps=1   $ minimum, only equalizes the slow subthreshold precharge

* Buffer each output twice. The NAND inputs load setb and resetb by amounts that depend on the
* held state, while each inverter here sits in the same state on both sides during reset.
XM10 set setb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1 ps=1   $ minimum, the lightest load on the regenerative nodes
XM11 set setb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1 ps=1   $ as XM10
XM12 reset resetb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1 ps=1   $ matches XM10
XM13 reset resetb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1 ps=1   $ matches XM11
XM14 setlow set vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ twice minimum for the NAND inputs
XM15 setlow set vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ as XM14
XM16 resetlow reset vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ matches XM14
XM17 resetlow reset vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ matches XM15

* NAND latch
XM18 q setlow vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ twice minimum, drives two inverters and the other NAND
XM19 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ as XM18
XM20 q setlow setstack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ series pair at the PMOS width
XM21 setstack qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ as XM20
XM22 qb resetlow vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ matches XM18
XM23 qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ matches XM19
XM24 qb resetlow resetstack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ matches XM20
XM25 resetstack q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ matches XM21

* decision drivers
XM26 d qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58   $ edges near 0.15 ns into 30 fF of steering gates (inverter_delay.csv)
XM27 d qb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=1.58 ps=3.16   $ twice XM26 for equal edges
XM28 db q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58   $ matches XM26
XM29 db q vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=1.58 ps=3.16   $ matches XM27

* output buffer
XM30 doutb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1 ps=1   $ minimum, keeps the latch load light
XM31 doutb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42   $ twice XM30
XM32 dout doutb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=1.58 ps=3.16   $ 100 fF pin load in about 0.3 ns (inverter_delay.csv)
XM33 dout doutb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16   $ twice XM32

.ends quantizer
