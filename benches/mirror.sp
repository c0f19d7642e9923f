* NMOS mirrors: output current against the drawn ratio times the input current
* Each output is held at its own mirror's IN voltage by a high-gain loop, so input and output
* drains sit at the same voltage and only the layout can move the ratio.

.param iin_tail=39.58u iin_bias=20u loop=1e6

vsup sup 0 {vdd}

* correlator tail, 1:24
xtail in_t out_t 0 0 mirror_tail
vin_t sup feed_t dc 0
iin_t feed_t in_t dc {iin_tail}
eout_t drive_t 0 in_t out_t {loop}
vout_t drive_t out_t dc 0

* bias mirror, 1:4
xbias in_b out_b 0 0 mirror_bias
vin_b sup feed_b dc 0
iin_b feed_b in_b dc {iin_bias}
eout_b drive_b 0 in_b out_b {loop}
vout_b drive_b out_b dc 0

.control
op
let error_tail_signed_pct = 100 * (i(vout_t) / (24 * i(vin_t)) - 1)
let error_bias_signed_pct = 100 * (i(vout_b) / (4 * i(vin_b)) - 1)
let ratio_error_pct = abs(error_tail_signed_pct)
print ratio_error_pct
let ratio_error_pct = abs(error_bias_signed_pct)
print ratio_error_pct
let iin_tail_ua = i(vin_t) * 1e6
let iout_tail_ua = i(vout_t) * 1e6
let iin_bias_ua = i(vin_b) * 1e6
let iout_bias_ua = i(vout_b) * 1e6
let vin_tail = v(in_t)
let vin_bias = v(in_b)
let vout_error_uv = (v(out_t) - v(in_t)) * 1e6
print error_tail_signed_pct error_bias_signed_pct iin_tail_ua iout_tail_ua iin_bias_ua iout_bias_ua
print vin_tail vin_bias vout_error_uv
.endc
.end
