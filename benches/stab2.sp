* Second integrator loop gain

.include ../cells/integ1.spice
.include bias_reference.spice

* supplies, OTA2 on its own for its current
vsupply1 vdd1 0 {vdd}
vsupply2 vdd2 0 {vdd}
vsupplyb vddb 0 {vdd}
vcommon vcmsource 0 0.9
rcommon vcmsource vcm 100

* IBIAS of 10 uA from the testbench reference into the bias cell
vreference reference 0 {reference_volts}
xreference vddb reference ibias 0 bias_reference
xbias vddb 0 ibias ib1 ib2 ibflrz ibdac bias

* bias diodes of the pulse generator and the DAC cells
XMFLRZ ibflrz ibflrz 0 0 sky130_fd_pr__nfet_01v8 W=12 L=4 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74
XMDAC ibdac ibdac vddb vddb sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=7.25 pd=23.16 ps=28.95

* input at VCM through the source impedance
vinputp inputp 0 0.9
rinputp inputp inp 100
vinputn inputn 0 0.9
rinputn inputn inn 100

* previous stage
xprevious vdd1 0 inp inn vgp vgn x1p x1n vcm ib1 integ1

* DAC cell output capacitance, 0.2 pF a side, until the DAC cell exists
XCDACP vgp 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XCDACN vgn 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85

* wire loads as in the top level
cwirevgp vgp 0 25f
cwirevgn vgn 0 25f
cwirex1p x1p 0 20f
cwirex1n x1n 0 20f
cwireoutp outp 0 20f
cwireoutn outn 0 20f

* second integrator, rebuilt with probes at the OTA inputs
XR2P x1p sp 0 sky130_fd_pr__res_high_po W=0.69 L=423.5
XR2N x1n sn 0 sky130_fd_pr__res_high_po W=0.69 L=423.5
XRZP sp zp 0 sky130_fd_pr__res_high_po W=0.69 L=153.9
XRZN sn zn 0 sky130_fd_pr__res_high_po W=0.69 L=153.9
XC2P1 zp outp sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77
XC2P2 zp outp sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77
XC2P3 zp outp sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77
XC2P4 zp outp sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77
XC2N1 zn outn sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77
XC2N2 zn outn sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77
XC2N3 zn outn sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77
XC2N4 zn outn sky130_fd_pr__cap_mim_m3_1 W=21.77 L=21.77
xota vdd2 0 gn gp outp outn vcm ib2 cms cmc ota2

* Break the differential loop at the OTA inputs. The n-side probe and injection are
* reversed, so equal magnitudes make a differential excitation.
vprobep gp sp dc 0 ac 0
vproben sn gn dc 0 ac 0
iinjectp 0 sp dc 0 ac 0
iinjectn sn 0 dc 0 ac 0

* break the CMFB loop between the sense midpoint and the CMFB amplifier
vprobec cmc cms dc 0 ac 0
iinjectc 0 cms dc 0 ac 0

* quantizer with its clock held low
xquantizer vddb 0 outp outn clk d db dout quantizer
vclock clocksource 0 0
rclock clocksource clk 200

.control
set units = radians

* Take the supply current from a settled transient
tran 2n 4u
meas tran supply2 avg i(vsupply2) from=3u to=4u
meas tran outcommon avg v(outp) from=3u to=4u
let ota2_supply_ua = -supply2 * 1e6
let out_cm_v = outcommon
print ota2_supply_ua out_cm_v

* differential loop, voltage then current injection
alter vprobep acmag = 0.5
alter vproben acmag = 0.5
ac dec 20 1 1g
alter vprobep acmag = 0
alter vproben acmag = 0
alter iinjectp acmag = 0.5
alter iinjectn acmag = 0.5
ac dec 20 1 1g
alter iinjectp acmag = 0
alter iinjectn acmag = 0

* CMFB loop, voltage then current injection
alter vprobec acmag = 1
ac dec 20 1 1g
alter vprobec acmag = 0
alter iinjectc acmag = 1
ac dec 20 1 1g

* Middlebrook's general feedback theorem: T = (Tv*Ti - 1)/(Tv + Ti + 2), with Tv = -v(return)/v(forward)
* under voltage injection and Ti = i(return)/i(forward) under current injection
let tvdm = -(ac1.v(sp) - ac1.v(sn)) / (ac1.v(gp) - ac1.v(gn))
let forwarddm = -ac2.i(vprobep) - ac2.i(vproben)
let tidm = (1 - forwarddm) / forwarddm
let tdm = (tvdm * tidm - 1) / (tvdm + tidm + 2)
let tvcm = -ac3.v(cms) / ac3.v(cmc)
let forwardcm = -i(vprobec)
let ticm = (1 - forwardcm) / forwardcm
let tcm = (tvcm * ticm - 1) / (tvcm + ticm + 2)

* Phases are wrapped to -360..0 at the crossover. The broken loops must have no right-half-plane
* pole for these margins to hold; the CMFB loop's phase must fall from 0 at DC, not rise.
let magdm = abs(tdm)
let phasedm = ph(tdm) * 180 / pi
let magcm = abs(tcm)
let phasecm = ph(tcm) * 180 / pi
let gainota = abs((ac1.v(outp) - ac1.v(outn)) / (ac1.v(gn) - ac1.v(gp)))

meas ac ugf_dm when magdm = 1 fall = last
meas ac phase_dm find phasedm at = ugf_dm
meas ac ugf_cm when magcm = 1 fall = last
meas ac phase_cm find phasecm at = ugf_cm
meas ac a0_dm find gainota at = 1
meas ac t0_cm find magcm at = 1
meas ac t20k_dm find magdm at = 20e3

if phase_dm > 0
  let phase_dm = phase_dm - 360
end
if phase_cm > 0
  let phase_cm = phase_cm - 360
end
let pm_dm_deg = 180 + phase_dm
let pm_cm_deg = 180 + phase_cm
let ugf_dm_mhz = ugf_dm / 1e6
let ugf_cm_mhz = ugf_cm / 1e6
let a0_dm_db = 20 * log10(a0_dm)
let lg_dm_20k_db = 20 * log10(t20k_dm)
let lg_cm_dc_db = 20 * log10(t0_cm)

* Read the gain margins where the unwrapped phase first reaches -180 deg above the crossover; they
* stay at 400 dB if it never does up to 1 GHz.
let unwrappeddm = cph(tdm) * 180 / pi
let unwrappedcm = cph(tcm) * 180 / pi
let gm_dm_db = 400
let gm_cm_db = 400
let k = length(magdm) - 1
while k > 0
  if real(frequency[k]) > ugf_dm & unwrappeddm[k] <= -180 & unwrappeddm[k - 1] > -180
    let gm_dm_db = -20 * log10(magdm[k])
  end
  if real(frequency[k]) > ugf_cm & unwrappedcm[k] <= -180 & unwrappedcm[k - 1] > -180
    let gm_cm_db = -20 * log10(magcm[k])
  end
  let k = k - 1
end
print pm_dm_deg gm_dm_db ugf_dm_mhz a0_dm_db lg_dm_20k_db
print pm_cm_deg gm_cm_db ugf_cm_mhz lg_cm_dc_db
.endc

.end
