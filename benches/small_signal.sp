* correlator with the LO held switched: RF gain, bandwidth, noise figure and path skew
* The LO follows LOCM through VCVSs (LOP = LOCM + lo/2, LON = LOCM - lo/2), so lo_split is the
* differential DC split, +300 mV here, and an AC voltage on vlo is a differential LO signal.
* RF comes from one source split into two halves, each through 50 ohm, so the differential
* source resistance is 100 ohm for both the AC and the noise analysis. Each output carries 50 fF.
*
* static_gain is |OUTP - OUTN| over the differential source voltage at 10 MHz. rf_bw_ghz is
* where that gain falls 3 dB below its passband maximum, and rf_low_mhz where it does so on the low
* side (the coupling capacitors into the RF bias resistors). The maximum, not the 10 MHz value, is
* the reference because the low corner near 2 MHz still takes a little off the gain at 10 MHz. With the LO split at zero the gain
* of a matched cell is a numerical null (about 1e-15 V/V) whose -3 dB point means nothing, so
* below 0.5 V/V, a tenth of the design's gain, rf_bw_ghz is reported as 0.
*
* The kit's res_xhigh_po body is a voltage-dependent resistor, which ngspice treats as
* noiseless. We add the loads' thermal noise back: a bench resistor of each load's measured value
* drives a current-controlled source across that load. nf_static_db includes it, nf_models_db is
* the kit models alone. Both are read at 0.7 GHz, the centre of the 5th-derivative pulse (sigma
* 0.5 ns). At tt the RF pair's flicker noise there is about a quarter of its channel noise.
* nf_dsb_db adds 10*log10(pi^2/8) to nf_static_db.
*
* Path skew is the RF-to-OUT group delay minus the LO-to-OUT group delay at 0.7 GHz, both on
* OUTP - OUTN into the same 50 fF loads, so the output pole cancels out of the difference.
* - RF path: LO switched (+300 mV), AC on the RF source as above.
* - LO path: with the RF pair balanced, an LO signal moves as much current into OUTP through one
*   quad pair as it takes out through the other, so its gain is zero at any LO split. We
*   unbalance the RF pair with 0.2 uA each way into the RF gates (about 9 mV per side through
*   the bias resistors) and put the LO split at zero, where the quads steer the most. The LO is
*   driven from an ideal source, so the template driver's output resistance is not included.
* The size of the unbalance only scales the LO gain (0.05 to 0.5 uA moved the delay by under
* 0.1 ps at tt), but the LO split matters: at tt the LO delay is 8 ps longer at a 100 mV split.

.param lo_split=0.3 ibias=20u

vsup vdd 0 {vdd}
ibias vdd ibias dc {ibias}

* RF source, 50 ohm per side
vrf rf 0 dc 0 ac 1
erfp rfp_src 0 rf 0 0.5
erfn rfn_src 0 rf 0 -0.5
rsp rfp_src rfp 50
rsn rfn_src rfn 50

* LO about LOCM
vlo lo 0 dc {lo_split} ac 0
elop lop lop_half locm 0 1
elop_half lop_half 0 lo 0 0.5
elon lon lon_half locm 0 1
elon_half lon_half 0 lo 0 -0.5

vdump dump 0 dc 0
* TRIM at code 32
vtrim_high trim_high 0 dc {vdd}
vtrim_low trim_low 0 dc 0

xdut rfp rfn lop lon locm outp outn intp intn dump trim_high trim_low trim_low trim_low trim_low trim_low ibias vdd 0 correlator

cloadp outp 0 50f
cloadn outn 0 50f

* RF pair unbalance for the LO path, off until then
iunbal_p 0 xdut.grp dc 0
iunbal_n xdut.grn 0 dc 0

* load noise: the current of rnoise into a shorted source, copied across each load
rnoise_p noise_p 0 1k
vnoise_p noise_p 0 dc 0
fnoise_p vdd outp vnoise_p 1
rnoise_n noise_n 0 1k
vnoise_n noise_n 0 dc 0
fnoise_n vdd outn vnoise_n 1

* zero-current probes for the load resistance
iprobe_p 0 outp dc 0
iprobe_n 0 outn dc 0

.control
* loads with the quads off
alter elop gain=0
alter elon gain=0
alter elop_half gain=0
alter elon_half gain=0
tf v(outp) iprobe_p
let rload_p_ohm = transfer_function
print rload_p_ohm
set rload_p = "$&rload_p_ohm"
tf v(outn) iprobe_n
let rload_n_ohm = transfer_function
print rload_n_ohm
set rload_n = "$&rload_n_ohm"
alter rnoise_p resistance = $rload_p
alter rnoise_n resistance = $rload_n
alter elop gain=1
alter elon gain=1
alter elop_half gain=0.5
alter elon_half gain=-0.5

* LO switched
op
let out_cm_v = (v(outp) + v(outn)) / 2
let gate_split_mv = (v(xdut.gp) - v(xdut.gn)) * 1e3
let source_v = (v(xdut.sp) + v(xdut.sn)) / 2
print out_cm_v gate_split_mv source_v

* RF gain and bandwidth
ac dec 20 1e5 2e10
let gain = mag(v(outp) - v(outn))
let gain_db = db(gain)
meas ac static_gain find gain at=10e6
meas ac gain_10m_db find gain_db at=10e6
meas ac gain_100m find gain at=100e6
let passband_db = vecmax(gain_db)
let edge_db = passband_db - 3
meas ac rf_bw_hz when gain_db=edge_db fall=last
meas ac rf_low_hz when gain_db=edge_db rise=1
if static_gain < 0.5
  let rf_bw_ghz = 0
else
  let rf_bw_ghz = rf_bw_hz / 1e9
end
let rf_low_mhz = rf_low_hz / 1e6
print rf_bw_ghz rf_low_mhz

* noise at 0.7 GHz
noise v(outp, outn) vrf lin 3 0.69e9 0.71e9 1
setplot previous
let source_sq = onoise_rsp^2 + onoise_rsn^2
let loads_sq = onoise_rnoise_p^2 + onoise_rnoise_n^2
let f_all = onoise_spectrum^2 / source_sq
let f_models = (onoise_spectrum^2 - loads_sq) / source_sq
let nf_static_lin = f_all[1]
let nf_models_lin = f_models[1]
let nf_static_db = 10 * log10(nf_static_lin)
let nf_models_db = 10 * log10(nf_models_lin)
let nf_dsb_db = nf_static_db + 10 * log10(pi^2 / 8)
print nf_dsb_db nf_static_db nf_models_db

* RF path delay
ac lin 5 0.68e9 0.72e9
let delay = -deriv(cph(v(outp) - v(outn))) / (2 * pi)
meas ac rf_delay_s find delay at=0.7e9
let rf_delay_ps = rf_delay_s * 1e12
print rf_delay_ps
set rf_delay_ps = "$&rf_delay_ps"

* LO path delay
alter vrf ac=0
alter vlo ac=1
alter vlo dc=0
alter iunbal_p dc=0.2u
alter iunbal_n dc=0.2u
ac lin 5 0.68e9 0.72e9
let delay = -deriv(cph(v(outp) - v(outn))) / (2 * pi)
meas ac lo_delay_s find delay at=0.7e9
let lo_delay_ps = lo_delay_s * 1e12
let lo_gain_v = mag(v(outp) - v(outn))
meas ac lo_gain find lo_gain_v at=0.7e9
let path_skew_ps = $rf_delay_ps - lo_delay_ps
print lo_delay_ps path_skew_ps
.endc
.end
