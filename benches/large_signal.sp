* correlator with the LO switching: conversion gain and 1 dB compression
* The LO follows LOCM through VCVSs as in small_signal.sp (LOP = LOCM + lo/2, LON = LOCM - lo/2).
* RF comes from one source split into two halves, each through 50 ohm, and each output carries 50 fF.
*
* conversion_gain: a 100 MHz square wave of 600 mVpp differential with 100 ps edges on the LO and
* a 10 mV tone at 110 MHz from the RF source. It is the 10 MHz amplitude of OUTP - OUTN over the
* 10 mV of the source, taken by Fourier over one whole 10 MHz period after 30 ns.
*
* p1db_mvpp: the LO held at a split of +300 mV and a 20 MHz tone, one transient per amplitude. The
* gain is the 20 MHz amplitude at the outputs over the one at the RF pins, and p1db_mvpp is the
* differential input at the pins, in mVpp, where that gain is 1 dB below its value with 10 mVpp
* from the source.
*
* The RF port is AC-coupled with its corner near 1.8 MHz, an 80 ns time constant. Rather than wait
* several of those, both tones start from the DC operating point with a phase of -atan(1.8 MHz / f),
* at which a single-pole coupling network with that corner has no start-up term. On the extracted
* block of 2026-12-20, waiting 30 ns in place of 100 ns moved conversion_gain by +0.05 percent at tt
* and at ff_hot_rclow, and waiting 25 ns in place of 50 ns moved p1db_mvpp by -0.1 and -0.6 percent
* there, for about half the processor time at ff_hot_rclow. On the schematic at tt, halving either
* time step changed neither figure by more than 0.01 percent.

* Newton from the kit's start fails at five of the nine corners after 100 iterations, and gmin
* stepping then starts afresh from zero, so each operating point goes to it at once. A .nodeset
* would converge faster, but ngspice 45 crashes in tf once one is given.
.options noinit noopiter
* KLU in place of ngspice's own sparse solver: by hand (one thread, 2026-12-21) conversion_gain and
* p1db_mvpp read the same to the printed digit at ss_cold_rchigh and ff_hot_rclow, in 125 against
* 143 s and 99 against 136 s; a planted fault reruns this bench at every corner, one run at a time.
.options klu
.param ibias=20u

vsup vdd 0 {vdd}
ibias vdd ibias dc {ibias}

* RF tones, 50 ohm per side
vtone_mix tone_mix 0 sin(0 1 110e6 0 0 -0.94)
vtone_p1db tone_p1db 0 sin(0 1 20e6 0 0 -5.1)
erf_mix rf rf_mid tone_mix 0 10m
erf_p1db rf_mid 0 tone_p1db 0 0
erfp rfp_src 0 rf 0 0.5
erfn rfn_src 0 rf 0 -0.5
rsp rfp_src rfp 50
rsn rfn_src rfn 50

* LO about LOCM: a square wave, or a DC split
vsquare square 0 pulse(-1 1 0 100p 100p 4.9n 10n)
vsplit split 0 dc 0
elo lo split square 0 0.3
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
tf v(outn) iprobe_n
let rload_n_ohm = transfer_function
print rload_n_ohm
alter elop gain=1
alter elon gain=1
alter elop_half gain=0.5
alter elon_half gain=-0.5

* conversion gain: 30 ns to settle, then one whole 10 MHz period
tran 100p 130n 29n 100p
let out = v(outp) - v(outn)
let out_cos = out * cos(2 * pi * 10e6 * time)
let out_sin = out * sin(2 * pi * 10e6 * time)
meas tran mix_cos integ out_cos from=30n to=130n
meas tran mix_sin integ out_sin from=30n to=130n
let conversion_gain = 2 * sqrt(mix_cos^2 + mix_sin^2) / 100n / 10m
print conversion_gain

* 1 dB compression with the LO held switched
alter erf_mix gain=0
alter elo gain=0
alter vsplit dc=0.3
* The square is delayed past the end of these runs, where elo no longer passes it, because the
* breakpoints at its edges added a third to their time points.
alter @vsquare[pulse] = [ -1 1 1 100e-12 100e-12 4.9e-9 10e-9 ]

* Source amplitudes go up in 100 mVpp steps until the gain is 1 dB down, then the bracket is
* halved twice. Each run waits 25 ns and takes one whole 20 MHz period.
set source_mvpp = 10
set reference = 0
set low_mvpp = 0
set low_input = 0
set low_db = 0
set high_mvpp = 0
set high_input = 0
set high_db = 0
set halvings = 0
set runs = 0
while $runs < 24
  let amplitude = $source_mvpp / 2000
  alter erf_p1db gain = $&amplitude
  tran 200p 75n 24n 200p
  let out = v(outp) - v(outn)
  let in = v(rfp) - v(rfn)
  let out_cos = out * cos(2 * pi * 20e6 * time)
  let out_sin = out * sin(2 * pi * 20e6 * time)
  let in_cos = in * cos(2 * pi * 20e6 * time)
  let in_sin = in * sin(2 * pi * 20e6 * time)
  meas tran tone_out_cos integ out_cos from=25n to=75n
  meas tran tone_out_sin integ out_sin from=25n to=75n
  meas tran tone_in_cos integ in_cos from=25n to=75n
  meas tran tone_in_sin integ in_sin from=25n to=75n
  let gain_now = sqrt(tone_out_cos^2 + tone_out_sin^2) / sqrt(tone_in_cos^2 + tone_in_sin^2)
  let input_mvpp = 4 * sqrt(tone_in_cos^2 + tone_in_sin^2) / 50n * 1e3
  if $reference = 0
    set reference = "$&gain_now"
  end
  let down_db = 20 * log10($reference / gain_now)
  echo "source $source_mvpp mVpp: input $&input_mvpp mVpp, gain $&gain_now V/V, $&down_db dB down"
  if down_db < 1
    set low_mvpp = "$source_mvpp"
    set low_input = "$&input_mvpp"
    set low_db = "$&down_db"
  else
    set high_mvpp = "$source_mvpp"
    set high_input = "$&input_mvpp"
    set high_db = "$&down_db"
  end

  if $high_mvpp = 0
    if $source_mvpp >= 1500
      break
    end
    let next = floor($source_mvpp / 100) * 100 + 100
  else
    if $halvings >= 2
      break
    end
    let next = ($low_mvpp + $high_mvpp) / 2
    let halvings = $halvings + 1
    set halvings = "$&halvings"
  end
  set source_mvpp = "$&next"
  let runs = $runs + 1
  set runs = "$&runs"
end

if $high_mvpp = 0
  echo "no 1 dB compression up to 1500 mVpp at the source"
else
  let p1db_mvpp = $low_input + (1 - $low_db) * ($high_input - $low_input) / ($high_db - $low_db)
  print p1db_mvpp
end
.endc
.end
