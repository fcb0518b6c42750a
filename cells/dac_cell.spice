* FLRZ DAC cell

.subckt dac_cell vdd vss ib up upb dn dnb dump dumpb vgp vgn vcm

* junctions: ad = as = ceil(nf/2)*(W/nf)*0.29, pd = ps = ceil(nf/2)*2*(W/nf+0.29)
* unit source: 5 uA through 60 kOhm (0.30 V), so every ratio is set by resistor count
* P units are W=320 L=1, N units W=64 L=4. Every reference device copies the output units, so its
* noise per uA is an output's, and the units are sized for the references' flicker.

* P reference, 35 uA sunk through ib by the bias cell
XRPR1 vdd spr vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPR2 vdd spr vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPR3 vdd spr vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPR4 vdd spr vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPR5 vdd spr vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPR6 vdd spr vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPR7 vdd spr vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XMPS1 ib pgr spr spr sky130_fd_pr__pfet_01v8 W=2240 L=1 nf=112 ad=324.8 as=324.8 pd=2272 ps=2272   $ seven source units; it carries both paths' noise, so it runs at 35 uA

* Drive pgr from ib through a follower, because the bias cell's sink needs 0.7 V on ib and pgr
* sits at 0.3 V at slow. L=1 keeps XMPS1's VSG above the follower's shift at fast and 100 C.
* XMKP pulls pgr down after the supply ramp, since the gate filter holds pg at vdd and the
* follower's load alone takes 10 us.
XMFP vdd ib pgr vss sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=4 ad=14.5 as=14.5 pd=101.2 ps=101.2   $ weak inversion at 1 to 3 uA keeps the shift low at fast
XRPD pgr vss vss sky130_fd_pr__res_high_po w=0.35 l=370   $ 340 kOhm follower load, 1 to 3 uA
XMKA pkick ib vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-up, off in operation with ib above 0.85 V
XMKB pkick ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ outweighs XMKA in operation
XMKP pgr pkick vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ start-up pull-down; any leak only loads the follower
XCX1 ib vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 3.6 pF, holds the follower loop's overshoot near 12%
XCX2 ib vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ as XCX1

* P gate filter, 0.17 us, since the follower drives pgr stiffly
XRFP pgr pg vss sky130_fd_pr__res_high_po w=0.69 l=25.2   $ 12k, one P output's degeneration, so it adds about one output's resistor noise to the P side
XCFP1 vdd pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFP2 vdd pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFP3 vdd pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFP4 vdd pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFP5 vdd pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFP6 vdd pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFP7 vdd pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFP8 vdd pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF

* turnaround into the N reference, 25 uA
XRPT1 vdd spt vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPT2 vdd spt vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPT3 vdd spt vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPT4 vdd spt vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPT5 vdd spt vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XMPT ncr pgr spt spt sky130_fd_pr__pfet_01v8 W=1600 L=1 nf=80 ad=232 as=232 pd=1623 ps=1623   $ five source units on the unfiltered gate, so that XRFP's noise reaches the P output alone

* N reference, self-biased cascode
XRNC ncr ngr vss sky130_fd_pr__res_high_po w=0.69 l=21   $ 10k, 0.25 V for the cascode, which leaves XMPT 0.08 V at slow and -20 C
XMNC1 ngr ncr xnr vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ five cascode units, L=0.5 for a low Vgs
XMNS1 xnr ngr snr vss sky130_fd_pr__nfet_01v8 W=320 L=4 nf=20 ad=46.4 as=46.4 pd=325.8 ps=325.8   $ five source units, gm/ID 21 at 0.08 uA/um and L=4 (nfet_01v8_gmid.csv)
XRNR1 snr vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRNR2 snr vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRNR3 snr vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRNR4 snr vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRNR5 snr vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k

* N gate filters
XRFN ngr ng vss sky130_fd_pr__res_high_po w=0.69 l=25.2   $ 12k, as XRFP
XCFN1 ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF, 0.4 us with 14k of diode
XCFN2 ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFN3 ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFN4 ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFN5 ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFN6 ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFN7 ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XCFN8 ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF of 14.5 pF
XRFNC1 ncr ncm1 vss sky130_fd_pr__res_high_po w=0.35 l=200.2   $ 200k of 800k, cascode gate filter
XRFNC2 ncm1 ncm2 vss sky130_fd_pr__res_high_po w=0.35 l=200.2   $ 200k of 800k
XRFNC3 ncm2 ncm3 vss sky130_fd_pr__res_high_po w=0.35 l=200.2   $ 200k of 800k
XRFNC4 ncm3 nc vss sky130_fd_pr__res_high_po w=0.35 l=200.2   $ 200k of 800k
XCFNC nc vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF, 0.8 us with 800k

* N sink, 25 uA
XRNO1 sno vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRNO2 sno vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRNO3 sno vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRNO4 sno vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRNO5 sno vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XMNS2 xno ng sno vss sky130_fd_pr__nfet_01v8 W=320 L=4 nf=20 ad=46.4 as=46.4 pd=325.8 ps=325.8   $ five source units
XMNC2 no nc xno vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ five cascode units

* N steering
XSNP no up vgp vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ under 0.1 V at 25 uA at ss, 1.62 V and -20 C
XSNN no dn vgn vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as XSNP
XSNC no dump vcm vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as XSNP

* P cascode bias, 0.48 V and one VGS below vdd
XRPX vdd spx vss sky130_fd_pr__res_high_po w=0.69 l=202.4   $ 96k, 1.6 units, leaves about 0.12 V across the source devices
XMPX pcr pcr spx spx sky130_fd_pr__pfet_01v8 W=40 L=0.2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ copy of a cascode unit
XMNX pcr ngr snx vss sky130_fd_pr__nfet_01v8 W=64 L=4 nf=4 ad=9.28 as=9.28 pd=65.16 ps=65.16   $ one unit, may enter triode at ss and -20 C, which only lifts pcr
XRNX snx vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRFPC1 pcr pcm1 vss sky130_fd_pr__res_high_po w=0.35 l=200.2   $ 200k of 800k, cascode gate filter
XRFPC2 pcm1 pcm2 vss sky130_fd_pr__res_high_po w=0.35 l=200.2   $ 200k of 800k
XRFPC3 pcm2 pcm3 vss sky130_fd_pr__res_high_po w=0.35 l=200.2   $ 200k of 800k
XRFPC4 pcm3 pc vss sky130_fd_pr__res_high_po w=0.35 l=200.2   $ 200k of 800k
XCFPC vdd pc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF, 0.8 us with 800k

* P source, 25 uA
XRPO1 vdd spo vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPO2 vdd spo vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPO3 vdd spo vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPO4 vdd spo vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XRPO5 vdd spo vss sky130_fd_pr__res_high_po w=0.69 l=126.1   $ unit degeneration, 60k
XMPS2 xpo pg spo spo sky130_fd_pr__pfet_01v8 W=1600 L=1 nf=80 ad=232 as=232 pd=1623 ps=1623   $ five source units
XMPC2 po pc xpo spo sky130_fd_pr__pfet_01v8 W=200 L=0.2 nf=20 ad=29 as=29 pd=205.8 ps=205.8   $ five cascode units

* P steering
XSPN po upb vgn vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ under 0.1 V at 25 uA at ss, 1.62 V and -20 C
XSPP po dnb vgp vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ as XSPN
XSPC po dumpb vcm vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ as XSPN

.ends dac_cell
