* Bias mirror currents and noise

* supply, ramped from 0 V
vsupply vdd 0 DC {vdd} PWL(0 0 2u {vdd})

* IBIAS is 1.0 V across 100 kOhm of res_high_po, copied from vdd into the pin. The copy carries
* the resistor's own noise, so every noise figure below includes the reference.
.include bias_reference.spice
vreference reference 0 DC {reference_volts} AC 1
xreference vdd reference ibiassource 0 bias_reference
vibias ibiassource ibias 0

* device under test
xbias vdd 0 ibias ib_ota1 ib_ota2 ib_flrz ib_dac bias

* Hold the sourcing ports at 0.5, 1.0, 0.4 and 1.2 V in turn. The DC value of 0.7 V, one VGS of
* the blocks' diodes, sets the operating point of the noise runs.
vport port 0 DC 0.7 PWL(0 0.5 40u 0.5 41u 1.0 80u 1.0 81u 0.4 100u 0.4 101u 1.2)
vota1 port ib_ota1 0
vota2 port ib_ota2 0
vflrz port ib_flrz 0

* ib_dac sinks the DAC cell's reference current, which holds the port between 0.85 and 1.55 V.
* Hold it at 0.8 and 1.6 V in turn, with 1.2 V for the noise runs.
vdacport dacport 0 DC 1.2 PWL(0 0.8 40u 0.8 41u 1.6 80u 1.6 81u 0.8 100u 0.8 101u 1.6)
vdac dacport ib_dac 0

* port currents as voltages for .noise, 1 V per A
hota1 noiseota1 0 vota1 1
hota2 noiseota2 0 vota2 1
hflrz noiseflrz 0 vflrz 1
hdac noisedac 0 vdac 1
hbias noisebias 0 vibias 1

.control
tran 0.1u 120u

* sourcing port currents at 0.5 V and 1.0 V, the sink at 0.8 V and 1.6 V
meas tran ota1low FIND i(vota1) AT=39u
meas tran ota1high FIND i(vota1) AT=79u
meas tran ota2low FIND i(vota2) AT=39u
meas tran ota2high FIND i(vota2) AT=79u
meas tran flrzlow FIND i(vflrz) AT=39u
meas tran flrzhigh FIND i(vflrz) AT=79u
meas tran daclow FIND i(vdac) AT=39u
meas tran dachigh FIND i(vdac) AT=79u
let ib_ota1_0v5_ua = -1e6 * ota1low
let ib_ota1_1v0_ua = -1e6 * ota1high
let ib_ota2_0v5_ua = -1e6 * ota2low
let ib_ota2_1v0_ua = -1e6 * ota2high
let ib_flrz_0v5_ua = -1e6 * flrzlow
let ib_flrz_1v0_ua = -1e6 * flrzhigh
let ib_dac_0v8_ua = 1e6 * daclow
let ib_dac_1v6_ua = 1e6 * dachigh
echo "ib_ota1_0v5_ua = $&ib_ota1_0v5_ua"
echo "ib_ota1_1v0_ua = $&ib_ota1_1v0_ua"
echo "ib_ota2_0v5_ua = $&ib_ota2_0v5_ua"
echo "ib_ota2_1v0_ua = $&ib_ota2_1v0_ua"
echo "ib_flrz_0v5_ua = $&ib_flrz_0v5_ua"
echo "ib_flrz_1v0_ua = $&ib_flrz_1v0_ua"
echo "ib_dac_0v8_ua = $&ib_dac_0v8_ua"
echo "ib_dac_1v6_ua = $&ib_dac_1v6_ua"

* current lost from 0.4 V to 1.2 V, and by the sink from 0.8 V to 1.6 V
meas tran ota1bottom FIND i(vota1) AT=99u
meas tran ota1top FIND i(vota1) AT=119u
meas tran ota2bottom FIND i(vota2) AT=99u
meas tran ota2top FIND i(vota2) AT=119u
meas tran flrzbottom FIND i(vflrz) AT=99u
meas tran flrztop FIND i(vflrz) AT=119u
meas tran dacbottom FIND i(vdac) AT=99u
meas tran dactop FIND i(vdac) AT=119u
let ib_ota1_droop_pct = 100 * (1 - ota1top / ota1bottom)
let ib_ota2_droop_pct = 100 * (1 - ota2top / ota2bottom)
let ib_flrz_droop_pct = 100 * (1 - flrztop / flrzbottom)
let ib_dac_droop_pct = 100 * (1 - dactop / dacbottom)
echo "ib_ota1_droop_pct = $&ib_ota1_droop_pct"
echo "ib_ota2_droop_pct = $&ib_ota2_droop_pct"
echo "ib_flrz_droop_pct = $&ib_flrz_droop_pct"
echo "ib_dac_droop_pct = $&ib_dac_droop_pct"

* Read the reference, the IBIAS pin and the supply with and without IBIAS. The sink is 3.5 IBIAS,
* and it carries no supply current of the bias cell's own, since the DAC cell feeds it.
meas tran reference FIND i(vibias) AT=39u
meas tran pin FIND v(ibias) AT=39u
meas tran supply FIND i(vsupply) AT=39u
let ibias_ua = 1e6 * reference
let ibias_v = pin
let total_current_ua = -1e6 * supply
let supply_current_ua = total_current_ua - ibias_ua
let ib_dac_error_0v8_pct = 100 * (ib_dac_0v8_ua / (3.5 * ibias_ua) - 1)
let ib_dac_error_1v6_pct = 100 * (ib_dac_1v6_ua / (3.5 * ibias_ua) - 1)
echo "ibias_ua = $&ibias_ua"
echo "ibias_v = $&ibias_v"
echo "supply_current_ua = $&supply_current_ua"
echo "total_current_ua = $&total_current_ua"
echo "ib_dac_error_0v8_pct = $&ib_dac_error_0v8_pct"
echo "ib_dac_error_1v6_pct = $&ib_dac_error_1v6_pct"

* Run one .noise for each port and read 10 kHz, which is point 10 of 1 kHz to 100 kHz at
* 10 a decade. Each run adds a density plot and an integrated one. The DAC's line is also
* read at 1 kHz, where flicker noise leads.
noise v(noiseota1) vreference dec 10 1k 100k
noise v(noiseota2) vreference dec 10 1k 100k
noise v(noiseflrz) vreference dec 10 1k 100k
noise v(noisedac) vreference dec 10 1k 100k
noise v(noisebias) vreference dec 10 1k 100k
let noise_ib_ota1_pa = 1e12 * noise1.onoise_spectrum[10]
let noise_ib_ota2_pa = 1e12 * noise3.onoise_spectrum[10]
let noise_ib_flrz_pa = 1e12 * noise5.onoise_spectrum[10]
let noise_ib_dac_pa = 1e12 * noise7.onoise_spectrum[10]
let noise_ibias_pa = 1e12 * noise9.onoise_spectrum[10]
let noise_ib_dac_1khz_pa = 1e12 * noise7.onoise_spectrum[0]
let frequency_khz = 1e-3 * noise9.frequency[10]
echo "noise_frequency_khz = $&frequency_khz"
echo "noise_ib_ota1_pa = $&noise_ib_ota1_pa"
echo "noise_ib_ota2_pa = $&noise_ib_ota2_pa"
echo "noise_ib_flrz_pa = $&noise_ib_flrz_pa"
echo "noise_ib_dac_pa = $&noise_ib_dac_pa"
echo "noise_ibias_pa = $&noise_ibias_pa"
echo "noise_ib_dac_1khz_pa = $&noise_ib_dac_1khz_pa"
.endc

.end
