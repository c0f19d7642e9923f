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
end and 10 fF of wiring, and the quad source node 5 fF of wiring. The bandwidth combines the output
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
     - 3.65
     - 0.15
     - 8
   * - quad
     - one quad device, four in all
     - nfet_01v8
     - 4
     - 0.15
     - 8
   * - tail
     - tail mirror output
     - nfet_01v8
     - 5.25
     - 0.5
     - 46
   * - tail_reference
     - tail mirror diode, fed by IBIAS and the tracking resistor
     - nfet_01v8
     - 5.25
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
     - 1.41
     - 2.68
     - 3 x 12
     - 1002
   * - tail_resistor
     - tracking resistor into the tail diode
     - 0.69
     - 6.87
     - 2 x 1
     - 4.334e+04
   * - dac_resistor
     - DAC reference resistor, the loads' unit
     - 1.41
     - 2.68
     - 27 x 1
     - 1.082e+05
   * - replica_rf_top
     - RF replica, VDD side
     - 0.69
     - 6.77
     - 2 x 1
     - 4.271e+04
   * - replica_rf_bottom
     - RF replica, ground side
     - 0.69
     - 4.84
     - 1 x 1
     - 1.527e+04
   * - replica_lo_top
     - LO replica, VDD side
     - 0.69
     - 6.87
     - 3 x 1
     - 6.501e+04
   * - replica_lo_bottom
     - LO replica, ground side
     - 0.69
     - 6.99
     - 3 x 1
     - 6.614e+04
   * - gate_resistor
     - series resistor on each quad gate
     - 5.73
     - 0.89
     - 1 x 1
     - 345.9
   * - integrator_resistor
     - integrator resistor, one per side
     - 0.69
     - 6.34
     - 2 x 1
     - 3.999e+04
   * - rf_bias_resistor
     - RF gate bias, one per side
     - 0.69
     - 7.11
     - 2 x 1
     - 4.485e+04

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
     - 29.65 x 29.65
     - 1.78

The tail runs 0.94 mA at tt, of which a share of 0.5 comes from the tracking resistor and the rest
from IBIAS. The RF pair sits at gm/ID = 12 at tt. The replicas put the tail node near 0.25 V and the
quad sources near 0.6 V at tt.

Loads
-----

Each load is a 1 kOhm array. Its mismatch makes most of the offset that the trim must remove, and
its poly capacitance to the substrate loads the output. Both follow the array's area, but a string
in series hides part of its capacitance behind the units nearer VDD. The table gives the offset
sigma of the two loads with 0.5 V across them, the capacitance that the output sees and the body
area. We take the smallest capacitance among the arrays whose offset stays within 3 mV, which leaves
room in the trim budget for the rest.

.. list-table::
   :header-rows: 1

   * - Unit (um)
     - Series x parallel
     - Ohm
     - Offset sigma (mV)
     - C at output (fF)
     - Area (um2)
     - 
   * - 1.41 x 2.68
     - 1 x 4
     - 1002
     - 8.18
     - 1.37
     - 15.12
     - 
   * - 1.41 x 2.68
     - 2 x 8
     - 1002
     - 4.09
     - 4.1
     - 60.46
     - 
   * - 1.41 x 2.68
     - 3 x 12
     - 1002
     - 2.73
     - 8.65
     - 136
     - chosen
   * - 2.85 x 5.52
     - 1 x 4
     - 999.6
     - 4.05
     - 4.5
     - 62.93
     - 
   * - 2.85 x 5.52
     - 2 x 8
     - 999.6
     - 2.03
     - 13.5
     - 251.7
     - 
   * - 2.85 x 5.52
     - 3 x 12
     - 999.6
     - 1.35
     - 28.5
     - 566.4
     - 
   * - 5.73 x 11.26
     - 1 x 4
     - 1000
     - 2.02
     - 16
     - 258.1
     - 
   * - 5.73 x 11.26
     - 2 x 8
     - 1000
     - 1.01
     - 48.1
     - 1032
     - 
   * - 5.73 x 11.26
     - 3 x 12
     - 1000
     - 0.673
     - 102
     - 2323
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
     - 1.3
     - 2.21 (ff_hot_rclow+tc)
     - 1.35 (ff_hot_rclow+tc)
     - 1.14
     - 11204
     - supply
     - 
   * - 0
     - 12
     - 1.12
     - 2.22 (ff_hot_rclow+tc)
     - 1.17 (ff_hot_rclow+tc)
     - 1.15
     - 11782
     - none
     - 
   * - 0
     - 14
     - 1
     - 2.23 (ff_hot_rclow+tc)
     - 1.05 (ff_hot_rclow+tc)
     - 1.15
     - 12849
     - none
     - 
   * - 0
     - 16
     - 0.9
     - 2.21 (ff_hot_rclow+tc)
     - 0.947 (ff_hot_rclow+tc)
     - 1.15
     - 14923
     - none
     - 
   * - 0.25
     - 10
     - 1.2
     - 2.21 (ss_hot_rclow+tc)
     - 1.5 (ff_hot_rclow+tc)
     - 1.15
     - 11042
     - supply
     - 
   * - 0.25
     - 12
     - 0.99
     - 2.22 (ff_hot_rclow+tc)
     - 1.25 (ff_hot_rclow+tc)
     - 1.15
     - 11454
     - none
     - 
   * - 0.25
     - 14
     - 0.86
     - 2.21 (ff_hot_rclow+tc)
     - 1.09 (ff_hot_rclow+tc)
     - 1.15
     - 12322
     - none
     - 
   * - 0.25
     - 16
     - 0.77
     - 2.21 (ff_hot_rclow+tc)
     - 0.984 (ff_hot_rclow+tc)
     - 1.15
     - 14083
     - none
     - 
   * - 0.5
     - 10
     - 1.17
     - 2.22 (ss_hot_rclow+tc)
     - 1.58 (ff_hot_rclow+tc)
     - 1.15
     - 10820
     - supply
     - 
   * - 0.5
     - 12
     - 0.95
     - 2.23 (ff_hot_rclow+tc)
     - 1.29 (ff_hot_rclow+tc)
     - 1.16
     - 11190
     - none
     - chosen
   * - 0.5
     - 14
     - 0.82
     - 2.22 (ff_hot_rclow+tc)
     - 1.14 (ff_hot_rclow+tc)
     - 1.16
     - 12006
     - none
     - 
   * - 0.5
     - 16
     - 0.73
     - 2.22 (ff_hot_rclow+tc)
     - 1.02 (ff_hot_rclow+tc)
     - 1.15
     - 13685
     - none
     - 
   * - 0.75
     - 10
     - 1.15
     - 2.22 (ss_hot_rclow+tc)
     - 1.7 (ff_hot_rclow+tc)
     - 1.15
     - 10716
     - supply, tail headroom
     - 
   * - 0.75
     - 12
     - 0.91
     - 2.22 (ff_hot_rclow+tc)
     - 1.38 (ff_hot_rclow+tc)
     - 1.16
     - 11023
     - supply
     - 
   * - 0.75
     - 14
     - 0.79
     - 2.23 (ff_hot_rclow+tc)
     - 1.21 (ff_hot_rclow+tc)
     - 1.16
     - 11852
     - none
     - 
   * - 0.75
     - 16
     - 0.7
     - 2.23 (ff_hot_rclow+tc)
     - 1.09 (ff_hot_rclow+tc)
     - 1.15
     - 13441
     - none
     - 
   * - 1
     - 10
     - 1.08
     - 2.22 (ss_hot_rclow+tc)
     - 2.02 (ff_hot_rclow+tc)
     - 1.14
     - 10583
     - RF pair headroom, supply, tail headroom
     - 
   * - 1
     - 12
     - 0.8
     - 2.21 (ss_hot_rclow+tc)
     - 1.53 (ff_hot_rclow+tc)
     - 1.15
     - 10699
     - supply, tail headroom
     - 
   * - 1
     - 14
     - 0.65
     - 2.22 (ff_hot_rclow+tc)
     - 1.27 (ff_hot_rclow+tc)
     - 1.16
     - 11235
     - tail headroom
     - 
   * - 1
     - 16
     - 0.6
     - 2.36 (ff_hot_rclow+tc)
     - 1.19 (ff_hot_rclow+tc)
     - 1.16
     - 12774
     - tail headroom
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
     - 2.06
     - 1.36
     - 1.2
     - 34
     - 2.54
     - gain, supply
     - 
   * - 16
     - 0.18
     - 2
     - 1.36
     - 1.64
     - 27
     - 2.24
     - gain, supply
     - 
   * - 16
     - 0.25
     - 1.8
     - 1.32
     - 2.46
     - 18.7
     - 2.34
     - gain, supply
     - 
   * - 24
     - 0.15
     - 2.19
     - 1.24
     - 1.55
     - 28.6
     - 1.31
     - gain
     - 
   * - 24
     - 0.18
     - 2.16
     - 1.25
     - 2
     - 22.9
     - 1.13
     - gain
     - 
   * - 24
     - 0.25
     - 2.09
     - 1.2
     - 2.97
     - 16.6
     - 1.07
     - gain
     - 
   * - 32
     - 0.15
     - 2.24
     - 1.15
     - 1.92
     - 25.4
     - 0.89
     - none
     - chosen
   * - 32
     - 0.18
     - 2.23
     - 1.16
     - 2.32
     - 20.4
     - 0.74
     - none
     - 
   * - 32
     - 0.25
     - 2.19
     - 1.1
     - 3.5
     - 15.1
     - 0.638
     - bandwidth, gain
     - 
   * - 48
     - 0.15
     - 2.29
     - 0.99
     - 2.77
     - 21.6
     - 0.552
     - bandwidth
     - 
   * - 48
     - 0.18
     - 2.29
     - 1
     - 3.1
     - 17.4
     - 0.45
     - bandwidth
     - 
   * - 48
     - 0.25
     - 2.27
     - 0.941
     - 4.62
     - 13.2
     - 0.357
     - bandwidth
     - 

Path delay
----------

The RF current reaches the quads through their common source node, and the RF source's 50 ohm
charges the RF gates, while the LO drives the quad gates directly. A series res_xhigh_po resistor on
each quad gate delays the LO by the same amount at tt. It comes out at 346 ohm against 37.5 fF of
gate, for 13.0 ps. The skew that remains (RF delay less LO delay) is 0.00 ps at tt, +1.98 ps at
ss_hot_rchigh, -1.20 ps at ff_cold_rclow, against the 5 ps budget. The LO is taken as driven from a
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
     - 1.1 to 1.4
     - chosen

The chosen unit is 1 um by 8 um, at a step of 1.2 mV at tt. It runs at gm/ID = 6.58 to 11.9, and the
reference voltage VDD - VGS spreads from 0.99 to 1.11 V over the conditions. The unit's current
sigma runs from 0.95 to 1.72 percent over the conditions, and the step from 1.14 to 1.29 mV.

Offset budget
-------------

The untrimmed offset is the mean of the two switched LO states at code 32. Its sigma adds the loads,
the quads' remainder once switched, the RF devices' gds acting on the quads' threshold mismatch
through the source node, and the DAC units at code 32. It must stay within a quarter of the smallest
trim range in 3 sigma, 34.7 mV, so within 8.67 mV. All figures are one sigma in mV.

.. list-table::
   :header-rows: 1

   * - Condition
     - Loads
     - Quads switched
     - RF drain
     - Total, switched
     - Total, LO at rest
   * - tt
     - 2.67
     - 0.269
     - 1.09
     - 2.9
     - 18.1
   * - ss_cold_rclow
     - 2.4
     - 0.0797
     - 0.862
     - 2.55
     - 17.8
   * - ss_cold_rclow+tc
     - 2.49
     - 0.0785
     - 0.904
     - 2.65
     - 18.8
   * - ss_cold_rchigh
     - 2.75
     - 0.0777
     - 1.03
     - 2.94
     - 21.4
   * - ss_cold_rchigh+tc
     - 2.9
     - 0.0777
     - 1.1
     - 3.11
     - 22.8
   * - ss_hot_rclow
     - 2.5
     - 0.809
     - 0.734
     - 2.73
     - 13.9
   * - ss_hot_rclow+tc
     - 2.39
     - 0.801
     - 0.707
     - 2.62
     - 13.1
   * - ss_hot_rchigh
     - 2.87
     - 0.847
     - 0.851
     - 3.11
     - 16.6
   * - ss_hot_rchigh+tc
     - 2.69
     - 0.828
     - 0.794
     - 2.93
     - 15.3
   * - ff_cold_rclow
     - 2.45
     - 0.0486
     - 1.65
     - 2.96
     - 20.2
   * - ff_cold_rclow+tc
     - 2.55
     - 0.0486
     - 1.74
     - 3.08
     - 21.2
   * - ff_cold_rchigh
     - 2.81
     - 0.05
     - 1.98
     - 3.44
     - 23.9
   * - ff_cold_rchigh+tc
     - 2.96
     - 0.051
     - 2.11
     - 3.63
     - 25.4
   * - ff_hot_rclow
     - 2.57
     - 0.858
     - 1.28
     - 3
     - 14.2
   * - ff_hot_rclow+tc
     - 2.46
     - 0.845
     - 1.21
     - 2.87
     - 13.5
   * - ff_hot_rchigh
     - 2.94
     - 0.871
     - 1.54
     - 3.43
     - 16.8
   * - ff_hot_rchigh+tc
     - 2.76
     - 0.843
     - 1.41
     - 3.21
     - 15.5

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
     - 1002
     - 0.94
     - 1.06
     - 3.18
     - 1.51
     - 0.0
     - 1.21
     - 37.6
     - 290
     - 8.06
   * - ss_cold_rclow
     - 851.6
     - 0.992
     - 1.12
     - 3.1
     - 1.78
     - +0.8
     - 1.14
     - 35.5
     - 315
     - 7.67
   * - ss_cold_rclow+tc
     - 931.6
     - 0.943
     - 1.06
     - 3.3
     - 1.63
     - +0.2
     - 1.15
     - 35.8
     - 329
     - 7.73
   * - ss_cold_rchigh
     - 1150
     - 0.846
     - 0.946
     - 3.82
     - 1.28
     - -1.9
     - 1.18
     - 36.5
     - 212
     - 7.88
   * - ss_cold_rchigh+tc
     - 1280
     - 0.803
     - 0.895
     - 4.12
     - 1.15
     - -3.0
     - 1.19
     - 36.8
     - 234
     - 7.96
   * - ss_hot_rclow
     - 847.3
     - 1.04
     - 1.17
     - 2.4
     - 1.76
     - +4.2
     - 1.19
     - 36.8
     - 390
     - 8.56
   * - ss_hot_rclow+tc
     - 760.9
     - 1.11
     - 1.25
     - 2.22
     - 1.96
     - +4.6
     - 1.17
     - 36.2
     - 398
     - 8.49
   * - ss_hot_rchigh
     - 1145
     - 0.887
     - 0.992
     - 2.97
     - 1.27
     - +2.0
     - 1.23
     - 38.1
     - 344
     - 8.78
   * - ss_hot_rchigh+tc
     - 994.4
     - 0.955
     - 1.07
     - 2.69
     - 1.46
     - +3.0
     - 1.21
     - 37.5
     - 312
     - 8.68
   * - ff_cold_rclow
     - 851.6
     - 1.01
     - 1.14
     - 3.18
     - 1.86
     - -1.2
     - 1.2
     - 37.2
     - 215
     - 7.42
   * - ff_cold_rclow+tc
     - 931.6
     - 0.962
     - 1.08
     - 3.36
     - 1.7
     - -1.8
     - 1.21
     - 37.5
     - 236
     - 7.51
   * - ff_cold_rchigh
     - 1150
     - 0.862
     - 0.966
     - 3.87
     - 1.33
     - -4.0
     - 1.23
     - 38.2
     - 269
     - 7.69
   * - ff_cold_rchigh+tc
     - 1280
     - 0.817
     - 0.913
     - 4.16
     - 1.19
     - -5.1
     - 1.24
     - 38.5
     - 281
     - 7.77
   * - ff_hot_rclow
     - 847.3
     - 1.07
     - 1.2
     - 2.38
     - 1.84
     - +2.5
     - 1.24
     - 38.5
     - 380
     - 8.43
   * - ff_hot_rclow+tc
     - 760.9
     - 1.14
     - 1.28
     - 2.22
     - 2.05
     - +3.0
     - 1.23
     - 38
     - 355
     - 8.33
   * - ff_hot_rchigh
     - 1145
     - 0.907
     - 1.02
     - 2.89
     - 1.32
     - +0.3
     - 1.29
     - 39.9
     - 314
     - 8.71
   * - ff_hot_rchigh+tc
     - 994.4
     - 0.978
     - 1.1
     - 2.64
     - 1.52
     - +1.3
     - 1.27
     - 39.3
     - 285
     - 8.57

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
     - 1.11
     - 1.32
     - 0.25
     - 0.6
     - 1.31
     - 0.049
     - 0.13
     - 0.38
   * - ss_cold_rclow
     - 1.17
     - 1.37
     - 0.24
     - 0.569
     - 1.36
     - 0.057
     - 0.12
     - 0.47
   * - ss_cold_rclow+tc
     - 1.17
     - 1.36
     - 0.239
     - 0.57
     - 1.34
     - 0.058
     - 0.13
     - 0.45
   * - ss_cold_rchigh
     - 1.16
     - 1.36
     - 0.238
     - 0.57
     - 1.29
     - 0.061
     - 0.14
     - 0.39
   * - ss_cold_rchigh+tc
     - 1.15
     - 1.35
     - 0.236
     - 0.569
     - 1.27
     - 0.062
     - 0.14
     - 0.35
   * - ss_hot_rclow
     - 1.13
     - 1.33
     - 0.254
     - 0.588
     - 1.34
     - 0.014
     - 0.081
     - 0.42
   * - ss_hot_rclow+tc
     - 1.14
     - 1.33
     - 0.255
     - 0.587
     - 1.36
     - 0.01
     - 0.073
     - 0.44
   * - ss_hot_rchigh
     - 1.11
     - 1.32
     - 0.25
     - 0.589
     - 1.27
     - 0.021
     - 0.097
     - 0.34
   * - ss_hot_rchigh+tc
     - 1.12
     - 1.32
     - 0.252
     - 0.589
     - 1.31
     - 0.018
     - 0.09
     - 0.38
   * - ff_cold_rclow
     - 1.11
     - 1.32
     - 0.26
     - 0.628
     - 1.35
     - 0.079
     - 0.17
     - 0.42
   * - ff_cold_rclow+tc
     - 1.1
     - 1.32
     - 0.259
     - 0.627
     - 1.33
     - 0.081
     - 0.17
     - 0.39
   * - ff_cold_rchigh
     - 1.09
     - 1.31
     - 0.258
     - 0.626
     - 1.28
     - 0.084
     - 0.18
     - 0.33
   * - ff_cold_rchigh+tc
     - 1.09
     - 1.31
     - 0.257
     - 0.624
     - 1.26
     - 0.085
     - 0.18
     - 0.29
   * - ff_hot_rclow
     - 1.08
     - 1.29
     - 0.272
     - 0.643
     - 1.33
     - 0.036
     - 0.12
     - 0.35
   * - ff_hot_rclow+tc
     - 1.08
     - 1.3
     - 0.272
     - 0.642
     - 1.35
     - 0.032
     - 0.11
     - 0.38
   * - ff_hot_rchigh
     - 1.06
     - 1.28
     - 0.269
     - 0.641
     - 1.26
     - 0.044
     - 0.13
     - 0.28
   * - ff_hot_rchigh+tc
     - 1.07
     - 1.29
     - 0.271
     - 0.642
     - 1.29
     - 0.041
     - 0.12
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
     - 2.222
     - ff_hot_rclow+tc
     - +1.0 %
   * - supply
     - idd_ma
     - max 1.3
     - 1.285
     - ff_hot_rclow+tc
     - +1.2 %
   * - bandwidth
     - rf_bw_ghz
     - min 1.1
     - 1.146
     - ss_cold_rchigh+tc
     - +4.2 %
   * - tail headroom
     - headroom_tail_v
     - min 0
     - 0.01002
     - ss_hot_rclow+tc
     - +0.010 V
   * - RF pair headroom
     - headroom_rf_v
     - min 0
     - 0.07296
     - ss_hot_rclow+tc
     - +0.073 V
   * - quad headroom
     - headroom_quad_v
     - min 0
     - 0.3887
     - ff_hot_rchigh
     - +0.389 V
   * - skew
     - path_skew_abs_ps
     - max 5
     - 1.979
     - ss_hot_rchigh
     - +60.4 %
   * - step in 3 sigma
     - trim_step_max_3s_mv
     - max 2
     - 1.754
     - ff_cold_rchigh+tc
     - +12.3 %
   * - monotonic in 3 sigma
     - trim_step_min_3s_mv
     - min 0.3
     - 0.7144
     - ss_cold_rchigh+tc
     - +138.1 %
   * - range in 3 sigma
     - trim_range_min_3s_mv
     - min 30
     - 34.69
     - ss_cold_rclow
     - +15.6 %
   * - DAC unit sigma
     - dac_unit_sigma_ratio
     - max 1
     - 0.6743
     - ff_cold_rchigh+tc
     - +32.6 %
   * - offset budget
     - offset_budget_ratio
     - max 0.25
     - 0.1047
     - ff_cold_rchigh+tc
     - +58.1 %
   * - linear range
     - p1db_mvpp
     - min 110
     - 212
     - ss_cold_rchigh
     - +92.7 %

The sizing limits are the specification's with margin: 10 percent on the gain, the bandwidth and the
linear range, 0.2 mA on the supply current, and the trim rows in 3 sigma. The skew budget applies at
tt, ss_hot_rchigh and ff_cold_rclow, the corners of the correlation rows. The other conditions are
listed above for reference.

Sensitivity to the combined card's coefficient
----------------------------------------------

The combined set's card multiplies the whole sheet resistance where the libs.tech/ngspice card uses
its deviation, which gives -2.47e-3/K. We take that for a slip in the model text and design to the
libs.tech/ngspice coefficient. With -2.47e-3/K the estimates would read:

- ss_hot_rclow+slip: gain 2.02 V/V, supply 1.36 mA, bandwidth 2.23 GHz
- ss_cold_rchigh+slip: gain 4.26 V/V, supply 0.875 mA, bandwidth 1.09 GHz
- ff_hot_rclow+slip: gain 2.04 V/V, supply 1.4 mA, bandwidth 2.33 GHz

Area
----

The estimated area is 11207 um2, against the stretch row's 10000 um2. It counts the drawn devices
with their dummies, resistor units with their heads and spacing, capacitors with spacing, rings at
60 percent of the devices they enclose, and 30 percent for routing.

.. list-table::
   :header-rows: 1

   * - Part
     - um2
   * - RF pair
     - 48
   * - quads
     - 103
   * - tail and reference
     - 328
   * - DAC sinks
     - 1701
   * - DAC switches and drivers
     - 91
   * - replicas and dump switch
     - 20
   * - loads
     - 1282
   * - bias resistors
     - 737
   * - gate, integrator and RF bias resistors
     - 307
   * - integrator capacitors
     - 627
   * - coupling capacitors
     - 2003
   * - guard rings
     - 1374
   * - routing
     - 2586

What the sizing could not reach
-------------------------------

Every check above holds at every condition in these estimates.

The area estimate is above the stretch row, which stays open until the layout is drawn.
