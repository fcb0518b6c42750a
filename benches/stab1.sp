* First integrator loop gain

.include ../cells/integ2.spice
.include bias_reference.spice

* supplies, OTA1 on its own for its current
vsupply1 vdd1 0 {vdd}
vsupply2 vdd2 0 {vdd}
vsupplyb vddb 0 {vdd}
vcommon vcmsource 0 0.9
rcommon vcmsource vcm 100

* IBIAS of 10 uA from the testbench reference into the bias cell
vreference reference 0 {reference_volts}
xreference vddb reference ibias 0 bias_reference
xbias vddb 0 ibias ib1 ib2 ibflrz ibdac bias

* bias diode of the pulse generator
XMFLRZ ibflrz ibflrz 0 0 sky130_fd_pr__nfet_01v8 W=12 L=4 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74

* DAC cells on the summing nodes, dumping into VCM (dacstate 0) or in the D = 1 pulse, P source into
* vgn and N sink from vgp (dacstate 1)
.param dacstate = 0
vup up 0 {vdd * dacstate}
vupb upb 0 {vdd * (1 - dacstate)}
vdn dn 0 0
vdnb dnb 0 {vdd}
vdump dump 0 {vdd * (1 - dacstate)}
vdumpb dumpb 0 {vdd * dacstate}
xdac vddb 0 ibdac up upb dn dnb dump dumpb vgp vgn vcm dac_cell

* Input at VCM, or with the DAC on, 2 Idac Rin of DC as in the noise bench, so that OTA1 holds its
* summing nodes. A noiseless servo of +-30 mV, filtered far below the band, trims the rest.
bdcp dcp 0 v = 0.9 + dacstate * 1.25 * (1 - reference_tc * (temper - 27))
bdcn inputn 0 v = 0.9 - dacstate * 1.25 * (1 - reference_tc * (temper - 27))
bservo servo 0 v = 0.03 * tanh((v(outp) - v(outn)) / 0.03)
rservo servo servofiltered 1e9 noisy=0
cservo servofiltered 0 1
einjectp inputp dcp servofiltered 0 1
rinputp inputp inp 100
rinputn inputn inn 100

* first integrator, rebuilt with probes at the OTA inputs
XRINP inp vgp 0 sky130_fd_pr__res_high_po W=1.41 L=215.87
XRINN inn vgn 0 sky130_fd_pr__res_high_po W=1.41 L=215.87
XC1P1 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1P2 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1P3 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1P4 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1P5 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1P6 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1P7 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1P8 vgp outp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1N1 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1N2 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1N3 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1N4 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1N5 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1N6 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1N7 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC1N8 vgn outn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
xota vdd1 0 gn gp outp outn vcm ib1 cms cmc ota1

* wire loads as in the top level
cwirevgp vgp 0 25f
cwirevgn vgn 0 25f
cwireoutp outp 0 20f
cwireoutn outn 0 20f
cwirex2p x2p 0 20f
cwirex2n x2n 0 20f

* Break the differential loop at the OTA inputs. The n-side probe and injection are
* reversed, so equal magnitudes make a differential excitation.
vprobep gp vgp dc 0 ac 0
vproben vgn gn dc 0 ac 0
iinjectp 0 vgp dc 0 ac 0
iinjectn vgn 0 dc 0 ac 0

* break the CMFB loop between the sense midpoint and the CMFB amplifier
vprobec cmc cms dc 0 ac 0
iinjectc 0 cms dc 0 ac 0

* next stage, and the quantizer with its clock held low
xnext vdd2 0 outp outn x2p x2n vcm ib2 integ2
xquantizer vddb 0 x2p x2n clk d db dout quantizer
vclock clocksource 0 0
rclock clocksource clk 200

.control
set units = radians

* Take the supply current from a settled transient
tran 2n 4u
meas tran supply1 avg i(vsupply1) from=3u to=4u
meas tran outcommon avg v(outp) from=3u to=4u
let ota1_supply_ua = -supply1 * 1e6
let out_cm_v = outcommon
print ota1_supply_ua out_cm_v

* Run both DAC states, and judge the lower margin. Each state's four AC runs are the plots
* acN to acN+3: differential voltage and current injection, then CMFB voltage and current.
foreach state 0 1
  alterparam dacstate = $state
  reset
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
  alter vprobec acmag = 1
  ac dec 20 1 1g
  alter vprobec acmag = 0
  alter iinjectc acmag = 1
  ac dec 20 1 1g
  alter iinjectc acmag = 0
end

* Margins of each state from its four plots, read in the last plot, whose frequencies they share.
* Each plot name is taken from a word list by its index, which also ends the variable's name before
* the dot. Gain margins are read where the unwrapped phase first reaches -180 deg above the
* crossover, and stay at 400 dB if it never does up to 1 GHz.
foreach state 0 1
  let first = 4 * $state + 1
  let second = first + 1
  let third = first + 2
  let fourth = first + 3
  set runs = ( ac$&first ac$&second ac$&third ac$&fourth )
  let tvdm = -($runs[1].v(vgp) - $runs[1].v(vgn)) / ($runs[1].v(gp) - $runs[1].v(gn))
  let forwarddm = -$runs[2].i(vprobep) - $runs[2].i(vproben)
  let tvcm = -$runs[3].v(cms) / $runs[3].v(cmc)
  let forwardcm = -$runs[4].i(vprobec)
  let gainota = abs(($runs[1].v(outp) - $runs[1].v(outn)) / ($runs[1].v(gn) - $runs[1].v(gp)))
  let tidm = (1 - forwarddm) / forwarddm
  let tdm = (tvdm * tidm - 1) / (tvdm + tidm + 2)
  let ticm = (1 - forwardcm) / forwardcm
  let tcm = (tvcm * ticm - 1) / (tvcm + ticm + 2)
  let magdm = abs(tdm)
  let phasedm = ph(tdm) * 180 / pi
  let magcm = abs(tcm)
  let phasecm = ph(tcm) * 180 / pi
  let unwrappeddm = cph(tdm) * 180 / pi
  let unwrappedcm = cph(tcm) * 180 / pi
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
  let pm_dm_state$state = 180 + phase_dm
  let pm_cm_state$state = 180 + phase_cm
  let ugf_dm_mhz_state$state = ugf_dm / 1e6
  let ugf_cm_mhz_state$state = ugf_cm / 1e6
  let a0_dm_db_state$state = 20 * log10(a0_dm)
  let lg_dm_20k_db_state$state = 20 * log10(t20k_dm)
  let lg_cm_dc_db_state$state = 20 * log10(t0_cm)
  let gm_dm_db_state$state = 400
  let gm_cm_db_state$state = 400
  let k = length(magdm) - 1
  while k > 0
    if real(frequency[k]) > ugf_dm & unwrappeddm[k] <= -180 & unwrappeddm[k - 1] > -180
      let gm_dm_db_state$state = -20 * log10(magdm[k])
    end
    if real(frequency[k]) > ugf_cm & unwrappedcm[k] <= -180 & unwrappedcm[k - 1] > -180
      let gm_cm_db_state$state = -20 * log10(magcm[k])
    end
    let k = k - 1
  end
  print pm_dm_state$state pm_cm_state$state gm_dm_db_state$state gm_cm_db_state$state
  print ugf_dm_mhz_state$state ugf_cm_mhz_state$state a0_dm_db_state$state lg_dm_20k_db_state$state lg_cm_dc_db_state$state
end

* lower margin of the two states
let pm_dm_deg = min(pm_dm_state0, pm_dm_state1)
let pm_cm_deg = min(pm_cm_state0, pm_cm_state1)
let gm_dm_db = min(gm_dm_db_state0, gm_dm_db_state1)
let gm_cm_db = min(gm_cm_db_state0, gm_cm_db_state1)
print pm_dm_deg gm_dm_db pm_cm_deg gm_cm_db
.endc

.end
