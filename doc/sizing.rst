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
end and 40 fF of wiring, and the quad source node 5 fF of wiring. The bandwidth combines the output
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
     - 9.9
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
     - 5.1
     - 0.5
     - 48
   * - tail_reference
     - tail mirror diode, fed by IBIAS and the tracking resistor
     - nfet_01v8
     - 5.1
     - 0.5
     - 2
   * - dac_unit
     - one DAC unit sink; bit k has 2^k of them
     - nfet_01v8
     - 1
     - 8
     - 1
   * - dac_switch
     - one steering switch, twelve in all
     - nfet_01v8
     - 1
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
     - 1
     - 8
     - 16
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
     - 8.99
     - 1 x 4
     - 800.3
   * - tail_resistor
     - tracking resistor into the tail diode
     - 0.69
     - 7.28
     - 2 x 1
     - 4.593e+04
   * - dac_resistor
     - DAC reference resistor, the loads' unit
     - 5.73
     - 8.99
     - 27 x 1
     - 8.643e+04
   * - replica_rf_top
     - RF replica, VDD side
     - 0.69
     - 8.02
     - 5 x 1
     - 1.265e+05
   * - replica_rf_bottom
     - RF replica, ground side
     - 0.69
     - 6.53
     - 2 x 1
     - 4.119e+04
   * - replica_lo_top
     - LO replica, VDD side
     - 0.69
     - 7.33
     - 2 x 1
     - 4.624e+04
   * - replica_lo_bottom
     - LO replica, ground side
     - 0.69
     - 7.76
     - 2 x 1
     - 4.895e+04
   * - gate_resistor
     - series resistor on each quad gate
     - 5.73
     - 2.38
     - 1 x 1
     - 871.1
   * - integrator_resistor
     - integrator resistor, one per side
     - 0.69
     - 6.34
     - 2 x 1
     - 3.999e+04
   * - rf_bias_resistor
     - RF gate bias, one per side
     - 0.69
     - 5.44
     - 1 x 1
     - 1.716e+04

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
     - 48 x 48
     - 4.64

The tail runs 0.95 mA at tt, of which a share of 0.5 comes from the tracking resistor and the rest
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
   * - 800
     - 0
     - 2.22
     - 1.13
     - 1.3
     - chosen
   * - 900
     - 2
     - 2.2
     - 1.06
     - 1.38
     - 
   * - 1000
     - 1
     - 2.21
     - 0.947
     - 1.29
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
   * - 1.41 x 2.13
     - 1 x 4
     - 798.7
     - 9.1
     - 1.21
     - 12.01
     - 
   * - 1.41 x 2.13
     - 2 x 8
     - 798.7
     - 4.55
     - 10.6
     - 48.05
     - 
   * - 1.41 x 2.13
     - 3 x 12
     - 798.7
     - 3.03
     - 31
     - 108.1
     - 
   * - 2.85 x 4.4
     - 1 x 4
     - 799.2
     - 4.52
     - 3.84
     - 50.16
     - 
   * - 2.85 x 4.4
     - 2 x 8
     - 799.2
     - 2.26
     - 18.5
     - 200.6
     - 
   * - 2.85 x 4.4
     - 3 x 12
     - 799.2
     - 1.51
     - 47.6
     - 451.4
     - 
   * - 5.73 x 8.99
     - 1 x 4
     - 800.3
     - 2.25
     - 13.3
     - 206.1
     - chosen
   * - 5.73 x 8.99
     - 2 x 8
     - 800.3
     - 1.13
     - 46.9
     - 824.2
     - 
   * - 5.73 x 8.99
     - 3 x 12
     - 800.3
     - 0.751
     - 108
     - 1854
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
     - 1.43
     - 2.22 (ff_hot_rclow+tc)
     - 1.49 (ff_hot_rclow+tc)
     - 1.07
     - 14686
     - bandwidth, supply
     - 
   * - 0
     - 14
     - 1.26
     - 2.2 (ff_hot_rclow+tc)
     - 1.31 (ff_hot_rclow+tc)
     - 1.07
     - 15975
     - bandwidth, supply
     - 
   * - 0
     - 16
     - 1.15
     - 2.2 (ff_hot_rclow+tc)
     - 1.19 (ff_hot_rclow+tc)
     - 1.07
     - 18648
     - bandwidth
     - 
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
     - 1.26
     - 2.21 (ff_hot_rclow+tc)
     - 1.57 (ff_hot_rclow+tc)
     - 1.08
     - 14211
     - bandwidth, supply
     - 
   * - 0.25
     - 14
     - 1.1
     - 2.21 (ff_hot_rclow+tc)
     - 1.39 (ff_hot_rclow+tc)
     - 1.08
     - 15289
     - bandwidth, supply
     - 
   * - 0.25
     - 16
     - 0.98
     - 2.21 (ff_hot_rclow+tc)
     - 1.24 (ff_hot_rclow+tc)
     - 1.07
     - 17523
     - bandwidth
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
     - 1.21
     - 2.21 (ff_hot_rclow+tc)
     - 1.63 (ff_hot_rclow+tc)
     - 1.08
     - 13885
     - bandwidth, supply
     - 
   * - 0.5
     - 14
     - 1.05
     - 2.22 (ff_hot_rclow+tc)
     - 1.43 (ff_hot_rclow+tc)
     - 1.08
     - 14912
     - bandwidth, supply
     - 
   * - 0.5
     - 16
     - 0.93
     - 2.22 (ff_hot_rclow+tc)
     - 1.28 (ff_hot_rclow+tc)
     - 1.07
     - 16976
     - bandwidth
     - chosen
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
     - 1.17
     - 2.21 (ff_hot_rclow+tc)
     - 1.72 (ff_hot_rclow+tc)
     - 1.08
     - 13694
     - bandwidth, supply
     - 
   * - 0.75
     - 14
     - 1
     - 2.21 (ff_hot_rclow+tc)
     - 1.51 (ff_hot_rclow+tc)
     - 1.08
     - 14639
     - bandwidth, supply
     - 
   * - 0.75
     - 16
     - 0.89
     - 2.22 (ff_hot_rclow+tc)
     - 1.36 (ff_hot_rclow+tc)
     - 1.08
     - 16662
     - bandwidth, supply
     - 
   * - 1
     - 10
     - 1.49
     - 2.21 (ss_hot_rclow+tc)
     - 2.72 (ff_hot_rclow+tc)
     - 1.06
     - 13402
     - RF pair headroom, bandwidth, quad headroom, supply, tail headroom
     - 
   * - 1
     - 12
     - 1.03
     - 2.21 (ss_hot_rclow+tc)
     - 1.94 (ff_hot_rclow+tc)
     - 1.08
     - 13303
     - bandwidth, supply, tail headroom
     - 
   * - 1
     - 14
     - 0.83
     - 2.21 (ff_hot_rclow+tc)
     - 1.6 (ff_hot_rclow+tc)
     - 1.08
     - 13930
     - bandwidth, supply, tail headroom
     - 
   * - 1
     - 16
     - 0.72
     - 2.22 (ff_hot_rclow+tc)
     - 1.4 (ff_hot_rclow+tc)
     - 1.08
     - 15506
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
     - 1.2
     - 2.91
     - 27.5
     - 1.92
     - gain
     - 
   * - 16
     - 0.18
     - 1.98
     - 1.21
     - 2.59
     - 21.3
     - 1.74
     - gain
     - 
   * - 16
     - 0.25
     - 1.83
     - 1.17
     - 1.78
     - 14.9
     - 1.79
     - gain
     - 
   * - 24
     - 0.15
     - 2.18
     - 1.13
     - 2.82
     - 23
     - 1.01
     - gain
     - chosen
   * - 24
     - 0.18
     - 2.15
     - 1.14
     - 2.63
     - 18.1
     - 0.886
     - gain
     - 
   * - 24
     - 0.25
     - 2.08
     - 1.1
     - 1.54
     - 13.1
     - 0.79
     - gain
     - 
   * - 32
     - 0.15
     - 2.23
     - 1.07
     - 2.74
     - 20.5
     - 0.696
     - bandwidth
     - 
   * - 32
     - 0.18
     - 2.22
     - 1.07
     - 2.73
     - 16.1
     - 0.578
     - bandwidth
     - 
   * - 32
     - 0.25
     - 2.18
     - 1.03
     - 1.59
     - 12
     - 0.491
     - bandwidth, gain
     - 
   * - 48
     - 0.15
     - 2.29
     - 0.958
     - 2.47
     - 17.4
     - 0.433
     - bandwidth
     - 
   * - 48
     - 0.18
     - 2.28
     - 0.967
     - 2.56
     - 13.8
     - 0.364
     - bandwidth
     - 
   * - 48
     - 0.25
     - 2.27
     - 0.919
     - 2.77
     - 10.4
     - 0.28
     - bandwidth
     - 

Path delay
----------

The RF current reaches the quads through their common source node, and the RF source's 50 ohm
charges the RF gates, while the LO drives the quad gates directly. A series res_xhigh_po resistor on
each quad gate delays the LO by the same amount at tt. It comes out at 871 ohm against 56.9 fF of
gate, for 49.5 ps. The skew that remains (RF delay less LO delay) is +0.01 ps at tt, -1.57 ps at
ss_hot_rchigh, +2.92 ps at ff_cold_rclow, against the 5 ps budget. The LO is taken as driven from a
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
     - 1.05 to 1.4
     - chosen

The chosen unit is 1 um by 8 um, at a step of 1.2 mV at tt. It runs at gm/ID = 5.9 to 10.9, and the
reference voltage VDD - VGS spreads from 0.969 to 1.08 V over the conditions. The unit's current
sigma runs from 0.852 to 1.58 percent over the conditions, and the step from 1.12 to 1.26 mV.

Offset budget
-------------

The untrimmed offset is the mean of the two switched LO states at code 32. Its sigma adds the loads,
the quads' remainder once switched, the RF devices' gds acting on the quads' threshold mismatch
through the source node, and the DAC units at code 32. It must stay within a quarter of the smallest
trim range in 3 sigma, 34.1 mV, so within 8.53 mV. All figures are one sigma in mV.

.. list-table::
   :header-rows: 1

   * - Condition
     - Loads
     - Quads switched
     - RF drain
     - Total, switched
     - Total, LO at rest
   * - tt
     - 1.8
     - 0.345
     - 1.37
     - 2.29
     - 16.5
   * - ss_cold_rclow
     - 1.61
     - 0.122
     - 1.09
     - 1.95
     - 16
   * - ss_cold_rclow+tc
     - 1.68
     - 0.109
     - 1.14
     - 2.04
     - 16.9
   * - ss_cold_rchigh
     - 1.86
     - 0.105
     - 1.3
     - 2.27
     - 19.3
   * - ss_cold_rchigh+tc
     - 1.97
     - 0.104
     - 1.38
     - 2.41
     - 20.8
   * - ss_hot_rclow
     - 1.69
     - 1
     - 0.844
     - 2.14
     - 12.6
   * - ss_hot_rclow+tc
     - 1.61
     - 0.991
     - 0.797
     - 2.05
     - 11.8
   * - ss_hot_rchigh
     - 1.94
     - 1.04
     - 0.99
     - 2.42
     - 15.2
   * - ss_hot_rchigh+tc
     - 1.81
     - 1.02
     - 0.919
     - 2.28
     - 13.9
   * - ff_cold_rclow
     - 1.65
     - 0.0604
     - 1.96
     - 2.57
     - 18.5
   * - ff_cold_rclow+tc
     - 1.72
     - 0.0598
     - 2.05
     - 2.67
     - 19.4
   * - ff_cold_rchigh
     - 1.9
     - 0.0612
     - 2.31
     - 2.99
     - 22
   * - ff_cold_rchigh+tc
     - 2
     - 0.0626
     - 2.47
     - 3.18
     - 23.5
   * - ff_hot_rclow
     - 1.73
     - 0.984
     - 1.61
     - 2.56
     - 13
   * - ff_hot_rclow+tc
     - 1.66
     - 1
     - 1.52
     - 2.46
     - 12.3
   * - ff_hot_rchigh
     - 1.99
     - 1.04
     - 1.91
     - 2.95
     - 15.5
   * - ff_hot_rchigh+tc
     - 1.86
     - 1.01
     - 1.77
     - 2.76
     - 14.3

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
     - 800.3
     - 0.95
     - 1.07
     - 3.32
     - 1.48
     - 0.0
     - 1.18
     - 36.7
     - 187
     - 7.01
   * - ss_cold_rclow
     - 680.3
     - 1
     - 1.13
     - 3.39
     - 1.76
     - +5.6
     - 1.12
     - 34.7
     - 166
     - 6.49
   * - ss_cold_rclow+tc
     - 745.3
     - 0.953
     - 1.07
     - 3.58
     - 1.61
     - +2.2
     - 1.13
     - 35
     - 175
     - 6.59
   * - ss_cold_rchigh
     - 919.6
     - 0.858
     - 0.96
     - 4.1
     - 1.26
     - -7.8
     - 1.15
     - 35.7
     - 190
     - 6.79
   * - ss_cold_rchigh+tc
     - 1025
     - 0.815
     - 0.909
     - 4.4
     - 1.13
     - -13.6
     - 1.16
     - 36.1
     - 197
     - 6.88
   * - ss_hot_rclow
     - 678.6
     - 1.05
     - 1.18
     - 2.54
     - 1.73
     - +10.8
     - 1.15
     - 35.7
     - 228
     - 7.42
   * - ss_hot_rclow+tc
     - 608.3
     - 1.12
     - 1.26
     - 2.38
     - 1.92
     - +14.2
     - 1.13
     - 35.1
     - 215
     - 7.3
   * - ss_hot_rchigh
     - 917.4
     - 0.899
     - 1.01
     - 3.08
     - 1.25
     - -1.6
     - 1.2
     - 37.1
     - 254
     - 7.74
   * - ss_hot_rchigh+tc
     - 795.2
     - 0.966
     - 1.08
     - 2.81
     - 1.43
     - +4.6
     - 1.18
     - 36.4
     - 243
     - 7.59
   * - ff_cold_rclow
     - 680.3
     - 1.02
     - 1.16
     - 3.34
     - 1.81
     - +2.9
     - 1.17
     - 36.4
     - 207
     - 6.39
   * - ff_cold_rclow+tc
     - 745.3
     - 0.972
     - 1.1
     - 3.53
     - 1.66
     - -0.6
     - 1.18
     - 36.7
     - 213
     - 6.48
   * - ff_cold_rchigh
     - 919.6
     - 0.873
     - 0.979
     - 4.04
     - 1.3
     - -10.5
     - 1.21
     - 37.5
     - 141
     - 6.69
   * - ff_cold_rchigh+tc
     - 1025
     - 0.829
     - 0.927
     - 4.32
     - 1.16
     - -16.3
     - 1.22
     - 37.8
     - 149
     - 6.79
   * - ff_hot_rclow
     - 678.6
     - 1.08
     - 1.22
     - 2.36
     - 1.79
     - +8.3
     - 1.21
     - 37.5
     - 230
     - 7.49
   * - ff_hot_rclow+tc
     - 608.3
     - 1.15
     - 1.3
     - 2.22
     - 1.99
     - +11.7
     - 1.19
     - 36.9
     - 234
     - 7.35
   * - ff_hot_rchigh
     - 917.4
     - 0.92
     - 1.03
     - 2.83
     - 1.29
     - -4.2
     - 1.26
     - 38.9
     - 257
     - 7.84
   * - ff_hot_rchigh+tc
     - 795.2
     - 0.99
     - 1.11
     - 2.59
     - 1.48
     - +2.0
     - 1.23
     - 38.2
     - 245
     - 7.68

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
     - 1.34
     - 0.25
     - 0.6
     - 1.4
     - 0.049
     - 0.17
     - 0.45
   * - ss_cold_rclow
     - 1.11
     - 1.38
     - 0.24
     - 0.568
     - 1.44
     - 0.057
     - 0.17
     - 0.53
   * - ss_cold_rclow+tc
     - 1.1
     - 1.38
     - 0.239
     - 0.569
     - 1.43
     - 0.058
     - 0.17
     - 0.51
   * - ss_cold_rchigh
     - 1.09
     - 1.37
     - 0.237
     - 0.569
     - 1.39
     - 0.061
     - 0.17
     - 0.45
   * - ss_cold_rchigh+tc
     - 1.09
     - 1.37
     - 0.236
     - 0.57
     - 1.36
     - 0.062
     - 0.18
     - 0.42
   * - ss_hot_rclow
     - 1.05
     - 1.35
     - 0.256
     - 0.585
     - 1.43
     - 0.017
     - 0.13
     - 0.48
   * - ss_hot_rclow+tc
     - 1.05
     - 1.35
     - 0.257
     - 0.583
     - 1.44
     - 0.013
     - 0.12
     - 0.5
   * - ss_hot_rchigh
     - 1.03
     - 1.34
     - 0.253
     - 0.587
     - 1.37
     - 0.024
     - 0.14
     - 0.41
   * - ss_hot_rchigh+tc
     - 1.04
     - 1.34
     - 0.254
     - 0.586
     - 1.4
     - 0.021
     - 0.13
     - 0.45
   * - ff_cold_rclow
     - 1.04
     - 1.34
     - 0.259
     - 0.631
     - 1.43
     - 0.079
     - 0.21
     - 0.48
   * - ff_cold_rclow+tc
     - 1.04
     - 1.34
     - 0.259
     - 0.631
     - 1.42
     - 0.081
     - 0.21
     - 0.46
   * - ff_cold_rchigh
     - 1.03
     - 1.33
     - 0.257
     - 0.631
     - 1.38
     - 0.083
     - 0.22
     - 0.4
   * - ff_cold_rchigh+tc
     - 1.02
     - 1.33
     - 0.256
     - 0.63
     - 1.36
     - 0.084
     - 0.22
     - 0.37
   * - ff_hot_rclow
     - 0.997
     - 1.31
     - 0.278
     - 0.642
     - 1.42
     - 0.043
     - 0.16
     - 0.42
   * - ff_hot_rclow+tc
     - 1
     - 1.32
     - 0.278
     - 0.642
     - 1.43
     - 0.039
     - 0.15
     - 0.44
   * - ff_hot_rchigh
     - 0.981
     - 1.3
     - 0.275
     - 0.643
     - 1.36
     - 0.05
     - 0.16
     - 0.36
   * - ff_hot_rchigh+tc
     - 0.988
     - 1.31
     - 0.276
     - 0.643
     - 1.39
     - 0.047
     - 0.16
     - 0.39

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
     - 2.216
     - ff_hot_rclow+tc
     - +0.7 %
   * - supply
     - idd_ma
     - max 1.3
     - 1.297
     - ff_hot_rclow+tc
     - +0.2 %
   * - bandwidth
     - rf_bw_ghz
     - min 1.1
     - 1.132
     - ss_cold_rchigh+tc
     - +2.9 %
   * - tail headroom
     - headroom_tail_v
     - min 0
     - 0.01319
     - ss_hot_rclow+tc
     - +0.013 V
   * - RF pair headroom
     - headroom_rf_v
     - min 0
     - 0.1235
     - ss_hot_rclow+tc
     - +0.123 V
   * - quad headroom
     - headroom_quad_v
     - min 0
     - 0.469
     - ff_hot_rchigh
     - +0.469 V
   * - skew
     - path_skew_abs_ps
     - max 5
     - 2.919
     - ff_cold_rclow
     - +41.6 %
   * - step in 3 sigma
     - trim_step_max_3s_mv
     - max 2
     - 1.678
     - ff_cold_rchigh+tc
     - +16.1 %
   * - monotonic in 3 sigma
     - trim_step_min_3s_mv
     - min 0.3
     - 0.7408
     - ss_cold_rchigh+tc
     - +146.9 %
   * - range in 3 sigma
     - trim_range_min_3s_mv
     - min 30
     - 34.11
     - ss_cold_rclow
     - +13.7 %
   * - DAC unit sigma
     - dac_unit_sigma_ratio
     - max 1
     - 0.5872
     - ff_cold_rchigh+tc
     - +41.3 %
   * - offset budget
     - offset_budget_ratio
     - max 0.25
     - 0.09322
     - ff_cold_rchigh+tc
     - +62.7 %
   * - linear range
     - p1db_mvpp
     - min 110
     - 141.2
     - ff_cold_rchigh
     - +28.3 %

The sizing limits are the specification's with margin: 10 percent on the gain, the bandwidth and the
linear range, 0.2 mA on the supply current, and the trim rows in 3 sigma. The skew budget applies at
tt, ss_hot_rchigh and ff_cold_rclow, the corners of the correlation rows. The other conditions are
listed above for reference.

Sensitivity to the combined card's coefficient
----------------------------------------------

The combined set's card multiplies the whole sheet resistance where the libs.tech/ngspice card uses
its deviation, which gives -2.47e-3/K. We take that for a slip in the model text and design to the
libs.tech/ngspice coefficient. With -2.47e-3/K the estimates would read:

- ss_hot_rclow+slip: gain 2.19 V/V, supply 1.37 mA, bandwidth 2.19 GHz
- ss_cold_rchigh+slip: gain 4.54 V/V, supply 0.889 mA, bandwidth 1.08 GHz
- ff_hot_rclow+slip: gain 2.05 V/V, supply 1.41 mA, bandwidth 2.26 GHz

Area
----

The estimated area is 17503 um2, against the stretch row's 10000 um2. It counts the drawn devices
with their dummies, resistor units with their heads and spacing, capacitors with spacing, rings at
60 percent of the devices they enclose, and 30 percent for routing.

.. list-table::
   :header-rows: 1

   * - Part
     - um2
   * - RF pair
     - 106
   * - quads
     - 85
   * - tail and reference
     - 333
   * - DAC sinks
     - 1701
   * - DAC switches and drivers
     - 91
   * - replicas and dump switch
     - 20
   * - loads
     - 793
   * - bias resistors
     - 3008
   * - gate, integrator and RF bias resistors
     - 300
   * - integrator capacitors
     - 627
   * - coupling capacitors
     - 5000
   * - guard rings
     - 1401
   * - routing
     - 4039

What the sizing could not reach
-------------------------------

Every check above holds at every condition in these estimates.

The area estimate is above the stretch row, which stays open until the layout is drawn.
