* Bias mirrors

.subckt bias vdd vss ibias ib_ota1 ib_ota2 ib_flrz ib_dac

* junction areas: each diffusion strip is W/nf by 0.29 um, drains on the inner strips
* NMOS units carry 5 uA through 120 kOhm (0.6 V), PMOS units 5 uA through 40 kOhm (0.2 V)

* Degenerate the NMOS units by 0.6 V, because the IBIAS diode and the ib_dac sink set the DAC's
* bias-line noise at 4kT/(0.6 V * I). The body effect puts IBIAS at 1.16 to 1.32 V, so more
* degeneration would leave an external source less than 0.3 V at 1.62 V.

* IBIAS diode, two units
XM0 ibias ibias nsource0 vss sky130_fd_pr__nfet_01v8 W=125 L=4 nf=4 ad=18.12 as=27.19 pd=63.66 ps=95.49   $ 500 um2 against flicker, gm/ID 22 at 0.04 uA/um and L=4 (nfet_01v8_gmid.csv); larger units slow the IBIAS pin past 0.6 us
XR0 nsource0 vss vss sky130_fd_pr__res_high_po W=1 L=368   $ 120 kOhm, 0.6 V at 5 uA
XM1 ibias ibias nsource1 vss sky130_fd_pr__nfet_01v8 W=125 L=4 nf=4 ad=18.12 as=27.19 pd=63.66 ps=95.49   $ unit as XM0
XR1 nsource1 vss vss sky130_fd_pr__res_high_po W=1 L=368   $ unit as XR0

* fold into the PMOS reference
XM2 fold ibias nsource2 vss sky130_fd_pr__nfet_01v8 W=125 L=4 nf=4 ad=18.12 as=27.19 pd=63.66 ps=95.49   $ unit as XM0
XR2 nsource2 vss vss sky130_fd_pr__res_high_po W=1 L=368   $ unit as XR0

* Drive pgate from the fold node through a follower, since the fold needs 0.7 V at its drain
* and pgate sits at 0.4 V at slow. XM6 pulls pgate down after the supply ramp, while the fold
* node is still low, because the PMOS gates follow vdd up and the pull-down alone is slow.
XM3 vdd fold pgate vss sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=4 ad=14.5 as=21.75 pd=51.16 ps=76.74   $ weak inversion at 1 to 3 uA, so the shift stays near 0.6 V at every corner
XR3 pgate vss vss sky130_fd_pr__res_high_po W=0.35 L=370   $ 340 kOhm follower load, 1 to 3 uA
XM4 kick fold vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=4 nf=2 ad=0.1218 as=0.2436 pd=1 ps=2   $ weak pull-up, off in operation with the fold node above 0.95 V
XM5 kick fold vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2 ad=0.29 as=0.58 pd=1.58 ps=3.16   $ outweighs XM4 in operation
XM6 pgate kick vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2 ad=0.29 as=0.58 pd=1.58 ps=3.16   $ start-up pull-down; any leak only loads the follower

* PMOS reference
XR4 vdd psource0 vss sky130_fd_pr__res_high_po W=2 L=245   $ 40 kOhm, 0.2 V at 5 uA, the most that keeps 1.2 V of port swing at 1.62 V
XM7 pcascode0 pgate psource0 vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=8 ad=29 as=36.25 pd=102.3 ps=127.9   $ 0.025 uA/um, VSG 0.84 V at tt and 0.96 V at slow for L=0.5 (pfet_01v8_gmid.csv)
XM8 fold pgate pcascode0 vdd sky130_fd_pr__pfet_01v8 W=400 L=0.25 nf=16 ad=58 as=65.25 pd=204.6 ps=230.2   $ L=0.25 sits 0.1 to 0.17 V under the main device's VSG (pfet_01v8_gmid.csv), which sets its VSD

* ib_ota1, 10 uA
XR5 vdd psource1 vss sky130_fd_pr__res_high_po W=2 L=245   $ unit as XR4
XM9 pcascode1 pgate psource1 vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=8 ad=29 as=36.25 pd=102.3 ps=127.9   $ unit as XM7
XM10 ib_ota1 pgate pcascode1 vdd sky130_fd_pr__pfet_01v8 W=400 L=0.25 nf=16 ad=58 as=65.25 pd=204.6 ps=230.2   $ unit as XM8
XR6 vdd psource2 vss sky130_fd_pr__res_high_po W=2 L=245   $ unit as XR4
XM11 pcascode2 pgate psource2 vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=8 ad=29 as=36.25 pd=102.3 ps=127.9   $ unit as XM7
XM12 ib_ota1 pgate pcascode2 vdd sky130_fd_pr__pfet_01v8 W=400 L=0.25 nf=16 ad=58 as=65.25 pd=204.6 ps=230.2   $ unit as XM8

* ib_ota2, 5 uA
XR7 vdd psource3 vss sky130_fd_pr__res_high_po W=2 L=245   $ unit as XR4
XM13 pcascode3 pgate psource3 vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=8 ad=29 as=36.25 pd=102.3 ps=127.9   $ unit as XM7
XM14 ib_ota2 pgate pcascode3 vdd sky130_fd_pr__pfet_01v8 W=400 L=0.25 nf=16 ad=58 as=65.25 pd=204.6 ps=230.2   $ unit as XM8

* ib_flrz, 5 uA
XR8 vdd psource4 vss sky130_fd_pr__res_high_po W=2 L=245   $ unit as XR4
XM15 pcascode4 pgate psource4 vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=8 ad=29 as=36.25 pd=102.3 ps=127.9   $ unit as XM7
XM16 ib_flrz pgate pcascode4 vdd sky130_fd_pr__pfet_01v8 W=400 L=0.25 nf=16 ad=58 as=65.25 pd=204.6 ps=230.2   $ unit as XM8

* ib_dac, 35 uA sunk from the DAC cell's P reference, seven units
XM17 ib_dac ibias nsource5 vss sky130_fd_pr__nfet_01v8 W=125 L=4 nf=4 ad=18.12 as=27.19 pd=63.66 ps=95.49   $ unit as XM0
XR9 nsource5 vss vss sky130_fd_pr__res_high_po W=1 L=368   $ unit as XR0
XM18 ib_dac ibias nsource6 vss sky130_fd_pr__nfet_01v8 W=125 L=4 nf=4 ad=18.12 as=27.19 pd=63.66 ps=95.49   $ unit as XM0
XR10 nsource6 vss vss sky130_fd_pr__res_high_po W=1 L=368   $ unit as XR0
XM19 ib_dac ibias nsource7 vss sky130_fd_pr__nfet_01v8 W=125 L=4 nf=4 ad=18.12 as=27.19 pd=63.66 ps=95.49   $ unit as XM0
XR11 nsource7 vss vss sky130_fd_pr__res_high_po W=1 L=368   $ unit as XR0
XM20 ib_dac ibias nsource8 vss sky130_fd_pr__nfet_01v8 W=125 L=4 nf=4 ad=18.12 as=27.19 pd=63.66 ps=95.49   $ unit as XM0
XR12 nsource8 vss vss sky130_fd_pr__res_high_po W=1 L=368   $ unit as XR0
XM21 ib_dac ibias nsource9 vss sky130_fd_pr__nfet_01v8 W=125 L=4 nf=4 ad=18.12 as=27.19 pd=63.66 ps=95.49   $ unit as XM0
XR13 nsource9 vss vss sky130_fd_pr__res_high_po W=1 L=368   $ unit as XR0
XM22 ib_dac ibias nsource10 vss sky130_fd_pr__nfet_01v8 W=125 L=4 nf=4 ad=18.12 as=27.19 pd=63.66 ps=95.49   $ unit as XM0
XR14 nsource10 vss vss sky130_fd_pr__res_high_po W=1 L=368   $ unit as XR0
XM23 ib_dac ibias nsource11 vss sky130_fd_pr__nfet_01v8 W=125 L=4 nf=4 ad=18.12 as=27.19 pd=63.66 ps=95.49   $ unit as XM0
XR15 nsource11 vss vss sky130_fd_pr__res_high_po W=1 L=368   $ unit as XR0

.ends bias
