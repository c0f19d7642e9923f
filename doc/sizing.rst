Sizing of the correlator
========================

This page and the sizing record ``mazetta/sizing/record.toml`` are written by ``make sizing``, which
runs ``python -m mazetta.sizing`` on the gm/ID tables that ``python -m mazetta.gmid`` sweeps in
ngspice (ngspice-45). Every number below comes from that run. They are estimates from the tables and
the kit's passive models, made before any layout, and the benches on the extracted block will
replace them.

How the estimates are made
--------------------------

The gm/ID tables hold nfet_01v8 with 4 um and 1 um fingers and pfet_01v8 with 4 um fingers, over VGS
and VDS from 0 to 1.8 V, VSB from 0 to 0.8 V and lengths from 0.15 to 1 um (to 8 um for the narrow
nfet), with the kit's combined models at tt 27 C and at ss and ff at -40 and 125 C. The VSB axis
goes past the planned 0.6 V because the quads' sources sit near 0.6 V. Each point stores the drain
current, gm, gds, gmbs and the gate, drain and source capacitances, overlaps included, with the
junctions of a finger that shares its diffusions with neighbours.

The res_xhigh_po and cap_mim_m3_1 values are computed from the combined set's model cards, the set
that signoff simulates. Every corner but tt is then evaluated a second time with the body
temperature coefficient of the libs.tech/ngspice set on every res_xhigh_po resistor (tc1 =
-1.47e-3/K less 5e-7 times the sheet's deviation from 2000 ohm/sq, tc2 = 2.7e-6/K², from 25 C).
Those conditions carry the suffix +tc. Every resistor of the block is res_xhigh_po, so resistor
ratios hold everywhere while the loads move by about -11 percent at 125 C and +11 percent at -40 C.

At each condition the circuit is solved through the tables: the tail diode with IBIAS and its
tracking resistor, both replica branches, the DAC reference, and then the core with the LO held
switched at 300 mV differential, by fixed point. The gain estimate takes (2/pi) gm Rload and
multiplies it by the share of the RF current that the switched quads pass on, the share that the RF
device's own gds does not keep, a 2 ohm source wiring allowance, the integrator's load at 10 MHz,
the division at the RF coupling capacitor and the LO edges. The output node carries the 50 fF load,
the quad drains, the DAC switches, the load array's poly capacitance, the integrator resistor's near
end and 60 fF of wiring, and the quad source node 5 fF of wiring. The bandwidth combines the output
pole, the quad source pole and the RF input's pole.

The thesis operating point
--------------------------

The thesis aims at a switched gain of 3 with 1 kOhm loads. With A = (2/pi) gm Rload that asks for gm
= 4.71 mS, and at gm/ID = 10 for 0.47 mA in each RF device. In our tables at tt that current needs W
= 19.2 um at L = 0.15 um (24.5 uA/um), against 10 um in the thesis's process. Its sizing cannot be
reused as it stands: the loads' corners and temperature coefficient move Rload between about 0.76
and 1.28 kOhm, and gm/ID falls at 125 C, so the block is sized at its worst conditions instead.

Chosen sizes
------------

.. list-table::
   :header-rows: 1
   :widths: 14 40 12 10 8 8

   * - Device
     - Role
     - Kind
     - Finger W (um)
     - L (um)
     - Fingers
   * - rf
     - one half of the RF pair
     - nfet_01v8
     - 13.1
     - 0.15
     - 8
   * - quad
     - one quad device, four in all
     - nfet_01v8
     - 3
     - 0.15
     - 8
   * - tail
     - tail mirror output
     - nfet_01v8
     - 2.6
     - 0.5
     - 126
   * - tail_reference
     - tail mirror diode, fed by IBIAS and the tracking resistor
     - nfet_01v8
     - 2.6
     - 0.5
     - 2
   * - dac_unit
     - one DAC unit sink; bit k has 2^k of them
     - nfet_01v8
     - 0.5
     - 8
     - 2
   * - dac_switch
     - one steering switch, twelve in all
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - replica_rf
     - diode of the RF common-mode replica
     - nfet_01v8
     - 1
     - 0.15
     - 1
   * - replica_lo
     - diode of the LO common-mode replica
     - nfet_01v8
     - 1
     - 0.15
     - 1
   * - dump_n
     - dump transmission gate, nfet
     - nfet_01v8
     - 2
     - 0.15
     - 1
   * - dump_p
     - dump transmission gate, pfet
     - pfet_01v8
     - 4
     - 0.15
     - 1
   * - dac_reference
     - DAC reference diode
     - nfet_01v8
     - 0.5
     - 8
     - 32
   * - inverter_n
     - switch driver, nfet
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - inverter_p
     - switch driver, pfet
     - pfet_01v8
     - 0.84
     - 0.15
     - 1

.. list-table::
   :header-rows: 1
   :widths: 16 36 10 10 12 12

   * - Resistor
     - Role
     - Unit W (um)
     - Unit L (um)
     - Series x parallel
     - Ohm at 27 C
   * - load
     - each output load
     - 5.73
     - 8.42
     - 1 x 4
     - 750
   * - dac_resistor
     - DAC reference resistor, the loads' unit
     - 5.73
     - 8.42
     - 16 x 1
     - 4.8e+04
   * - replica_rf_top
     - RF replica, VDD side
     - 0.69
     - 8.05
     - 5 x 1
     - 1.27e+05
   * - replica_rf_bottom
     - RF replica, ground side
     - 0.69
     - 6.39
     - 2 x 1
     - 4.031e+04
   * - replica_lo_top
     - LO replica, VDD side
     - 0.69
     - 5.26
     - 2 x 1
     - 3.318e+04
   * - replica_lo_bottom
     - LO replica, ground side
     - 0.69
     - 5.87
     - 2 x 1
     - 3.703e+04
   * - gate_resistor
     - series resistor on each quad gate
     - 5.73
     - 2.46
     - 1 x 1
     - 899.3
   * - integrator_resistor
     - integrator resistor, one per side
     - 0.69
     - 6.34
     - 2 x 1
     - 3.999e+04
   * - rf_bias_resistor
     - RF gate bias, one per side
     - 0.69
     - 4.13
     - 1 x 1
     - 1.303e+04

.. list-table::
   :header-rows: 1
   :widths: 16 40 16 10

   * - Capacitor
     - Role
     - Size (um)
     - pF
   * - integrator_cap
     - integrator capacitor, one per side
     - 15.7 x 15.7
     - 0.502
   * - coupling_cap
     - RF coupling capacitor, one per side
     - 55.15 x 55.15
     - 6.12

The tail runs 1.26 mA at tt, of which a share of 0 comes from the tracking resistor and the rest
from IBIAS. The RF pair sits at gm/ID = 16 at tt. The replicas put the tail node near 0.25 V and the
quad sources near 0.6 V at tt.

Load resistance
---------------

The output pole and the gain both follow Rload, so the whole search runs again for each load target,
and we keep the design that misses least, then the smallest. The extraction of the first layout set
the allowance for the output wiring and for each joint between load units.

.. list-table::
   :header-rows: 1

   * - Target (Ohm)
     - Misses
     - Worst gain (V/V)
     - Worst bandwidth (GHz)
     - Worst supply (mA)
     - 
   * - 700
     - 2
     - 2.22
     - 1.1
     - 1.41
     - 
   * - 750
     - 2
     - 2.21
     - 1.07
     - 1.35
     - chosen
   * - 800
     - 2
     - 2.22
     - 1
     - 1.32
     - 
   * - 900
     - 2
     - 2.22
     - 0.885
     - 1.32
     - 

Loads
-----

Each load is an array near the chosen target. Its mismatch makes most of the offset that the trim
must remove, and its poly capacitance to the substrate loads the output. Both follow the array's
area, but a string in series hides part of its capacitance behind the units nearer VDD. The table
gives the offset sigma of the two loads with 0.5 V across them, the capacitance that the output sees
and the body area. We take the smallest capacitance among the arrays whose offset stays within 3 mV,
which leaves room in the trim budget for the rest.

.. list-table::
   :header-rows: 1

   * - Unit (um)
     - Series x parallel
     - Ohm
     - Offset sigma (mV)
     - C at output (fF)
     - Area (um2)
     - 
   * - 1.41 x 2
     - 1 x 4
     - 750.7
     - 9.36
     - 1.17
     - 11.28
     - 
   * - 1.41 x 2
     - 2 x 8
     - 750.7
     - 4.68
     - 10.5
     - 45.12
     - 
   * - 1.41 x 2
     - 3 x 12
     - 750.7
     - 3.12
     - 30.8
     - 101.5
     - 
   * - 2.85 x 4.13
     - 1 x 4
     - 750.9
     - 4.66
     - 3.68
     - 47.08
     - 
   * - 2.85 x 4.13
     - 2 x 8
     - 750.9
     - 2.33
     - 18
     - 188.3
     - 
   * - 2.85 x 4.13
     - 3 x 12
     - 750.9
     - 1.55
     - 46.6
     - 423.7
     - 
   * - 5.73 x 8.42
     - 1 x 4
     - 750
     - 2.33
     - 12.6
     - 193
     - chosen
   * - 5.73 x 8.42
     - 2 x 8
     - 750
     - 1.16
     - 44.9
     - 771.9
     - 
   * - 5.73 x 8.42
     - 3 x 12
     - 750
     - 0.775
     - 103
     - 1737
     - 

Bias and the RF pair
--------------------

The tail is one NMOS mirror. Its diode takes IBIAS and the current of a res_xhigh_po resistor from
VDD, and the ratio of the two sets the share of the tail that follows 1/Rload. That tracking current
is (VDD - VGS)/R. It rises as the loads fall, which the gain needs, but it also rises where VGS is
low, at ff and at 125 C, where the gain does not need it. So the gain is lowest at the
low-resistance corners at 125 C with the coefficient applied, and the supply current is highest at
ff_hot_rclow+tc.

For each share and each gm/ID of the RF pair at tt, the search finds the least tail current that
keeps the estimated gain at 1.1 times the gain row at every condition, and then runs every other
check. A wider RF pair (higher gm/ID) needs less current for the same gain, but a larger coupling
capacitor and a slower quad source node. Among the designs that pass every check we take the one
with the smallest estimated area. A share of 1 would leave IBIAS without a use.

.. list-table::
   :header-rows: 1

   * - Tracking share
     - RF gm/ID
     - Tail at tt (mA)
     - Worst gain (V/V)
     - Worst supply (mA)
     - Worst BW (GHz)
     - Area (um2)
     - Misses
     - 
   * - 0
     - 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - no tail current meets the gain
     - 
   * - 0
     - 12
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - no tail current meets the gain
     - 
   * - 0
     - 14
     - 1.36
     - 2.21 (ff_hot_rclow+tc)
     - 1.43 (ff_hot_rclow+tc)
     - 1.02
     - 17788
     - bandwidth, supply
     - 
   * - 0
     - 16
     - 1.24
     - 2.22 (ff_hot_rclow+tc)
     - 1.31 (ff_hot_rclow+tc)
     - 1.02
     - 20672
     - bandwidth, supply
     - chosen
   * - 0.25
     - 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - no tail current meets the gain
     - 
   * - 0.25
     - 12
     - 1.36
     - 2.21 (ff_hot_rclow+tc)
     - 1.71 (ff_hot_rclow+tc)
     - 1.02
     - 15879
     - bandwidth, supply
     - 
   * - 0.25
     - 14
     - 1.18
     - 2.2 (ff_hot_rclow+tc)
     - 1.5 (ff_hot_rclow+tc)
     - 1.03
     - 17008
     - bandwidth, supply
     - 
   * - 0.25
     - 16
     - 1.05
     - 2.21 (ff_hot_rclow+tc)
     - 1.34 (ff_hot_rclow+tc)
     - 1.02
     - 19453
     - bandwidth, supply
     - 
   * - 0.5
     - 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - no tail current meets the gain
     - 
   * - 0.5
     - 12
     - 1.31
     - 2.21 (ff_hot_rclow+tc)
     - 1.77 (ff_hot_rclow+tc)
     - 1.03
     - 15550
     - bandwidth, supply
     - 
   * - 0.5
     - 14
     - 1.12
     - 2.2 (ff_hot_rclow+tc)
     - 1.53 (ff_hot_rclow+tc)
     - 1.03
     - 16712
     - bandwidth, supply
     - 
   * - 0.5
     - 16
     - 1
     - 2.22 (ff_hot_rclow+tc)
     - 1.38 (ff_hot_rclow+tc)
     - 1.02
     - 18969
     - bandwidth, supply
     - 
   * - 0.75
     - 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - no tail current meets the gain
     - 
   * - 0.75
     - 12
     - 1.26
     - 2.21 (ff_hot_rclow+tc)
     - 1.86 (ff_hot_rclow+tc)
     - 1.03
     - 15312
     - bandwidth, supply
     - 
   * - 0.75
     - 14
     - 1.08
     - 2.22 (ff_hot_rclow+tc)
     - 1.63 (ff_hot_rclow+tc)
     - 1.03
     - 16463
     - bandwidth, supply
     - 
   * - 0.75
     - 16
     - 0.95
     - 2.21 (ff_hot_rclow+tc)
     - 1.45 (ff_hot_rclow+tc)
     - 1.02
     - 18569
     - bandwidth, supply
     - 
   * - 1
     - 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - no tail current meets the gain
     - 
   * - 1
     - 12
     - 1.12
     - 2.21 (ss_hot_rclow+tc)
     - 2.1 (ff_hot_rclow+tc)
     - 1.03
     - 15039
     - bandwidth, supply, tail headroom
     - 
   * - 1
     - 14
     - 0.89
     - 2.2 (ff_hot_rclow+tc)
     - 1.72 (ff_hot_rclow+tc)
     - 1.03
     - 15658
     - bandwidth, supply, tail headroom
     - 
   * - 1
     - 16
     - 0.77
     - 2.21 (ff_hot_rclow+tc)
     - 1.5 (ff_hot_rclow+tc)
     - 1.03
     - 17439
     - bandwidth, supply, tail headroom
     - 

Quads
-----

With the template running the quads are switched, and their threshold mismatch barely reaches the
output: a pair's differential transconductance at the LO level is a small fraction of that at rest.
The offset that the integrator sees, and that the trim removes, is therefore mostly the loads'. The
quads' offset with the LO at rest is given for comparison only. It is not what the trim acts on, and
no quad that keeps the bandwidth brings it near the budget. Wider quads switch more sharply and
raise the gain, but load the output and the source node. The search keeps the quad with the highest
worst-case gain among those that pass, and then lowers the tail again. The skew column is the
largest at the three correlation corners, with the gate resistor matched at tt for each quad.

.. list-table::
   :header-rows: 1

   * - W (um)
     - L (um)
     - Worst gain
     - Worst BW (GHz)
     - Skew (ps)
     - Quads at rest (mV)
     - Quads switched (mV)
     - Misses
     - 
   * - 16
     - 0.15
     - 2.05
     - 1.13
     - 3.6
     - 30.9
     - 2.98
     - gain, supply
     - 
   * - 16
     - 0.18
     - 1.98
     - 1.13
     - 3.11
     - 24.5
     - 2.63
     - gain, supply
     - 
   * - 16
     - 0.25
     - 1.81
     - 1.1
     - 2.51
     - 16.7
     - 2.9
     - gain, supply
     - 
   * - 24
     - 0.15
     - 2.18
     - 1.07
     - 3.69
     - 26.5
     - 1.51
     - bandwidth, gain, supply
     - chosen
   * - 24
     - 0.18
     - 2.15
     - 1.07
     - 3.3
     - 21.3
     - 1.33
     - bandwidth, gain, supply
     - 
   * - 24
     - 0.25
     - 2.08
     - 1.04
     - 2.46
     - 15.1
     - 1.35
     - bandwidth, gain, supply
     - 
   * - 32
     - 0.15
     - 2.24
     - 1.01
     - 3.8
     - 23.9
     - 0.99
     - bandwidth, supply
     - 
   * - 32
     - 0.18
     - 2.22
     - 1.02
     - 3.38
     - 19.3
     - 0.838
     - bandwidth, supply
     - 
   * - 32
     - 0.25
     - 2.18
     - 0.984
     - 2.32
     - 14
     - 0.801
     - bandwidth, gain, supply
     - 
   * - 48
     - 0.15
     - 2.3
     - 0.919
     - 3.75
     - 20.6
     - 0.599
     - bandwidth, supply
     - 
   * - 48
     - 0.18
     - 2.29
     - 0.927
     - 3.71
     - 16.7
     - 0.506
     - bandwidth, supply
     - 
   * - 48
     - 0.25
     - 2.28
     - 0.885
     - 2.32
     - 12.5
     - 0.405
     - bandwidth
     - 

Path delay
----------

The RF current reaches the quads through their common source node, and the RF source's 50 ohm
charges the RF gates, while the LO drives the quad gates directly. A series res_xhigh_po resistor on
each quad gate delays the LO by the same amount at tt. It comes out at 899 ohm against 57.5 fF of
gate, for 51.7 ps. The skew that remains (RF delay less LO delay) is +0.02 ps at tt, -2.51 ps at
ss_hot_rchigh, +3.76 ps at ff_cold_rclow, against the 5 ps budget. The LO is taken as driven from a
low impedance, as the template driver will be.

Trim DAC
--------

Each DAC unit sink mirrors a diode of 16 units that a res_xhigh_po resistor feeds from VDD. That
resistor is built from the loads' own unit, so the step, 2 I_unit Rload, is a resistor ratio times
VDD - VGS and moves only with that VGS. The unit is long so that its current matches: at the 31 to
32 transition all 63 units change sides, and the step's sigma is the square root of 63 times the
unit's. The search takes the shortest unit whose step, monotonicity and range hold in 3 sigma at
every condition, and then the step that leaves the most margin.

.. list-table::
   :header-rows: 1

   * - Unit L (um)
     - Steps at tt that pass (mV)
     - 
   * - 2
     - none
     - 
   * - 4
     - none
     - 
   * - 8
     - 1.2 to 1.5
     - chosen

The chosen unit is 0.5 um by 8 um, at a step of 1.3 mV at tt. It runs at gm/ID = 4.23 to 8.35, and
the reference voltage VDD - VGS spreads from 0.871 to 1.01 V over the conditions. The unit's current
sigma runs from 0.74 to 1.46 percent over the conditions, and the step from 1.15 to 1.48 mV.

Offset budget
-------------

The untrimmed offset is the mean of the two switched LO states at code 32. Its sigma adds the loads,
the quads' remainder once switched, the RF devices' gds acting on the quads' threshold mismatch
through the source node, and the DAC units at code 32. It must stay within a quarter of the smallest
trim range in 3 sigma, 35.0 mV, so within 8.74 mV. All figures are one sigma in mV.

.. list-table::
   :header-rows: 1

   * - Condition
     - Loads
     - Quads switched
     - RF drain
     - Total, switched
     - Total, LO at rest
   * - tt
     - 2.16
     - 0.5
     - 1.6
     - 2.73
     - 17.7
   * - ss_cold_rclow
     - 1.83
     - 0.16
     - 1.21
     - 2.2
     - 16.5
   * - ss_cold_rclow+tc
     - 2
     - 0.177
     - 1.32
     - 2.4
     - 18
   * - ss_cold_rchigh
     - 2.43
     - 0.222
     - 1.62
     - 2.93
     - 22.1
   * - ss_cold_rchigh+tc
     - 2.69
     - 0.25
     - 1.81
     - 3.25
     - 24.6
   * - ss_hot_rclow
     - 1.86
     - 1.17
     - 0.902
     - 2.37
     - 12.8
   * - ss_hot_rclow+tc
     - 1.68
     - 1.05
     - 0.812
     - 2.14
     - 11.5
   * - ss_hot_rchigh
     - 2.46
     - 1.55
     - 1.21
     - 3.15
     - 17.3
   * - ss_hot_rchigh+tc
     - 2.15
     - 1.36
     - 1.05
     - 2.75
     - 15
   * - ff_cold_rclow
     - 1.84
     - 0.0855
     - 2.1
     - 2.8
     - 18.6
   * - ff_cold_rclow+tc
     - 2.01
     - 0.0957
     - 2.3
     - 3.06
     - 20.2
   * - ff_cold_rchigh
     - 2.44
     - 0.124
     - 2.86
     - 3.76
     - 24.5
   * - ff_cold_rchigh+tc
     - 2.7
     - 0.145
     - 3.19
     - 4.19
     - 26.9
   * - ff_hot_rclow
     - 1.88
     - 1.12
     - 1.71
     - 2.77
     - 13
   * - ff_hot_rclow+tc
     - 1.7
     - 1
     - 1.53
     - 2.5
     - 11.7
   * - ff_hot_rchigh
     - 2.48
     - 1.53
     - 2.31
     - 3.72
     - 17.3
   * - ff_hot_rchigh+tc
     - 2.17
     - 1.32
     - 2
     - 3.24
     - 15.1

Estimated figures
-----------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Rload (ohm)
     - Tail (mA)
     - Supply (mA)
     - Gain (V/V)
     - BW (GHz)
     - Skew (ps)
     - Step (mV)
     - Range up (mV)
     - P1dB (mVpp)
     - NF DSB (dB)
   * - tt
     - 750
     - 1.16
     - 1.3
     - 3.79
     - 1.39
     - 0.0
     - 1.38
     - 42.7
     - 199
     - 6.26
   * - ss_cold_rclow
     - 637.6
     - 1.15
     - 1.3
     - 3.73
     - 1.65
     - +6.6
     - 1.38
     - 42.8
     - 186
     - 5.92
   * - ss_cold_rclow+tc
     - 698.4
     - 1.15
     - 1.29
     - 4.08
     - 1.51
     - +2.5
     - 1.37
     - 42.5
     - 187
     - 5.89
   * - ss_cold_rchigh
     - 861.8
     - 1.15
     - 1.26
     - 5.03
     - 1.19
     - -8.9
     - 1.33
     - 41.4
     - 191
     - 5.82
   * - ss_cold_rchigh+tc
     - 960.7
     - 1.15
     - 1.25
     - 5.6
     - 1.07
     - -15.6
     - 1.31
     - 40.5
     - 193
     - 5.8
   * - ss_hot_rclow
     - 635.9
     - 1.17
     - 1.32
     - 2.71
     - 1.63
     - +12.3
     - 1.47
     - 45.7
     - 251
     - 6.91
   * - ss_hot_rclow+tc
     - 570.1
     - 1.17
     - 1.33
     - 2.44
     - 1.8
     - +16.5
     - 1.46
     - 45.4
     - 249
     - 6.96
   * - ss_hot_rchigh
     - 859.6
     - 1.16
     - 1.28
     - 3.65
     - 1.18
     - -2.5
     - 1.47
     - 45.6
     - 247
     - 6.78
   * - ss_hot_rchigh+tc
     - 745.3
     - 1.17
     - 1.3
     - 3.17
     - 1.36
     - +4.8
     - 1.48
     - 45.8
     - 254
     - 6.83
   * - ff_cold_rclow
     - 637.6
     - 1.15
     - 1.31
     - 3.63
     - 1.69
     - +3.8
     - 1.32
     - 40.9
     - 140
     - 5.87
   * - ff_cold_rclow+tc
     - 698.4
     - 1.15
     - 1.3
     - 3.96
     - 1.55
     - -0.3
     - 1.29
     - 40
     - 141
     - 5.84
   * - ff_cold_rchigh
     - 861.8
     - 1.15
     - 1.27
     - 4.86
     - 1.22
     - -11.6
     - 1.2
     - 37.3
     - 144
     - 5.78
   * - ff_cold_rchigh+tc
     - 960.7
     - 1.15
     - 1.26
     - 5.39
     - 1.09
     - -18.2
     - 1.15
     - 35.6
     - 144
     - 5.76
   * - ff_hot_rclow
     - 635.9
     - 1.18
     - 1.34
     - 2.46
     - 1.67
     - +9.6
     - 1.4
     - 43.3
     - 257
     - 7.05
   * - ff_hot_rclow+tc
     - 570.1
     - 1.18
     - 1.35
     - 2.21
     - 1.85
     - +13.8
     - 1.41
     - 43.7
     - 256
     - 7.1
   * - ff_hot_rchigh
     - 859.6
     - 1.17
     - 1.3
     - 3.29
     - 1.21
     - -5.2
     - 1.31
     - 40.7
     - 261
     - 6.92
   * - ff_hot_rchigh+tc
     - 745.3
     - 1.17
     - 1.32
     - 2.87
     - 1.39
     - +2.2
     - 1.36
     - 42.1
     - 259
     - 6.97

The bias voltages, and the headroom that each device of the stack keeps above V* + 50 mV (the quad's
with the output swing of a 100 mVpp input):

.. list-table::
   :header-rows: 1

   * - Condition
     - RF CM (V)
     - LOCM (V)
     - Tail node (V)
     - Quad source (V)
     - Output CM (V)
     - Tail margin (V)
     - RF margin (V)
     - Quad margin (V)
   * - tt
     - 1.04
     - 1.36
     - 0.25
     - 0.6
     - 1.34
     - 0.054
     - 0.18
     - 0.35
   * - ss_cold_rclow
     - 1.1
     - 1.4
     - 0.243
     - 0.574
     - 1.41
     - 0.067
     - 0.17
     - 0.46
   * - ss_cold_rclow+tc
     - 1.1
     - 1.4
     - 0.24
     - 0.57
     - 1.37
     - 0.063
     - 0.17
     - 0.42
   * - ss_cold_rchigh
     - 1.09
     - 1.4
     - 0.233
     - 0.561
     - 1.28
     - 0.056
     - 0.17
     - 0.29
   * - ss_cold_rchigh+tc
     - 1.09
     - 1.39
     - 0.229
     - 0.557
     - 1.22
     - 0.053
     - 0.17
     - 0.22
   * - ss_hot_rclow
     - 1.04
     - 1.38
     - 0.263
     - 0.595
     - 1.4
     - 0.036
     - 0.14
     - 0.43
   * - ss_hot_rclow+tc
     - 1.05
     - 1.38
     - 0.268
     - 0.6
     - 1.44
     - 0.042
     - 0.14
     - 0.47
   * - ss_hot_rchigh
     - 1.03
     - 1.36
     - 0.249
     - 0.58
     - 1.27
     - 0.023
     - 0.14
     - 0.28
   * - ss_hot_rchigh+tc
     - 1.03
     - 1.37
     - 0.256
     - 0.587
     - 1.34
     - 0.029
     - 0.14
     - 0.35
   * - ff_cold_rclow
     - 1.03
     - 1.36
     - 0.263
     - 0.64
     - 1.4
     - 0.09
     - 0.22
     - 0.42
   * - ff_cold_rclow+tc
     - 1.03
     - 1.36
     - 0.26
     - 0.635
     - 1.37
     - 0.087
     - 0.22
     - 0.37
   * - ff_cold_rchigh
     - 1.02
     - 1.35
     - 0.252
     - 0.623
     - 1.28
     - 0.08
     - 0.21
     - 0.25
   * - ff_cold_rchigh+tc
     - 1.02
     - 1.35
     - 0.249
     - 0.616
     - 1.22
     - 0.076
     - 0.21
     - 0.18
   * - ff_hot_rclow
     - 0.991
     - 1.34
     - 0.287
     - 0.654
     - 1.4
     - 0.065
     - 0.17
     - 0.38
   * - ff_hot_rclow+tc
     - 0.997
     - 1.34
     - 0.292
     - 0.661
     - 1.44
     - 0.07
     - 0.17
     - 0.42
   * - ff_hot_rchigh
     - 0.976
     - 1.33
     - 0.273
     - 0.635
     - 1.27
     - 0.051
     - 0.16
     - 0.24
   * - ff_hot_rchigh+tc
     - 0.983
     - 1.33
     - 0.279
     - 0.644
     - 1.33
     - 0.057
     - 0.16
     - 0.31

Worst cases
-----------

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
     - Sizing limit
     - Worst
     - At
     - Margin
   * - gain
     - conversion_gain
     - min 2.2
     - 2.213
     - ff_hot_rclow+tc
     - +0.6 %
   * - supply
     - idd_ma
     - max 1.3
     - 1.352
     - ff_hot_rclow+tc
     - -4.0 %
   * - bandwidth
     - rf_bw_ghz
     - min 1.1
     - 1.068
     - ss_cold_rchigh+tc
     - -2.9 %
   * - tail headroom
     - headroom_tail_v
     - min 0
     - 0.02251
     - ss_hot_rchigh
     - +0.023 V
   * - RF pair headroom
     - headroom_rf_v
     - min 0
     - 0.1353
     - ss_hot_rchigh
     - +0.135 V
   * - quad headroom
     - headroom_quad_v
     - min 0
     - 0.3646
     - ff_hot_rchigh
     - +0.365 V
   * - skew
     - path_skew_abs_ps
     - max 5
     - 3.757
     - ff_cold_rclow
     - +24.9 %
   * - step in 3 sigma
     - trim_step_max_3s_mv
     - max 2
     - 1.787
     - ss_hot_rchigh
     - +10.6 %
   * - monotonic in 3 sigma
     - trim_step_min_3s_mv
     - min 0.3
     - 0.7484
     - ff_cold_rchigh+tc
     - +149.5 %
   * - range in 3 sigma
     - trim_range_min_3s_mv
     - min 30
     - 34.97
     - ff_cold_rchigh+tc
     - +16.6 %
   * - DAC unit sigma
     - dac_unit_sigma_ratio
     - max 1
     - 0.6207
     - ss_cold_rchigh
     - +37.9 %
   * - offset budget
     - offset_budget_ratio
     - max 0.25
     - 0.1198
     - ff_cold_rchigh+tc
     - +52.1 %
   * - linear range
     - p1db_mvpp
     - min 110
     - 139.8
     - ff_cold_rclow
     - +27.1 %

The sizing limits are the specification's with margin: 10 percent on the gain, the bandwidth and the
linear range, 0.2 mA on the supply current, and the trim rows in 3 sigma. The skew budget applies at
tt, ss_hot_rchigh and ff_cold_rclow, the corners of the correlation rows. The other conditions are
listed above for reference.

Sensitivity to the combined card's coefficient
----------------------------------------------

The combined set's card multiplies the whole sheet resistance where the libs.tech/ngspice card uses
its deviation, which gives -2.47e-3/K. We take that for a slip in the model text and design to the
libs.tech/ngspice coefficient. With -2.47e-3/K the estimates would read:

- ss_hot_rclow+slip: gain 2.13 V/V, supply 1.35 mA, bandwidth 2.03 GHz
- ss_cold_rchigh+slip: gain 5.86 V/V, supply 1.25 mA, bandwidth 1.02 GHz
- ff_hot_rclow+slip: gain 1.94 V/V, supply 1.37 mA, bandwidth 2.1 GHz

Area
----

The estimated area is 20416 um2, against the stretch row's 10000 um2. It counts the drawn devices
with their dummies, resistor units with their heads and spacing, capacitors with spacing, rings at
60 percent of the devices they enclose, and 30 percent for routing.

.. list-table::
   :header-rows: 1

   * - Part
     - um2
   * - RF pair
     - 135
   * - quads
     - 85
   * - tail and reference
     - 510
   * - DAC sinks
     - 2747
   * - DAC switches and drivers
     - 81
   * - replicas and dump switch
     - 20
   * - loads
     - 754
   * - bias resistors
     - 1769
   * - gate, integrator and RF bias resistors
     - 297
   * - integrator capacitors
     - 627
   * - coupling capacitors
     - 6532
   * - guard rings
     - 2147
   * - routing
     - 4711

What the sizing could not reach
-------------------------------

The sizing leaves these checks unmet:

- supply at ff_hot_rclow+tc: 1.352 against max 1.3
- bandwidth at ss_cold_rchigh+tc: 1.068 against min 1.1

The area estimate is above the stretch row, which stays open until the layout is drawn.
