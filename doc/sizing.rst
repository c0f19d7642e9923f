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
end and 53 fF of wiring, and the quad source node 5 fF of wiring. The bandwidth combines the output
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
     - 3.45
     - 0.15
     - 32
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
     - 132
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
     - 8.99
     - 1 x 4
     - 800.3
   * - dac_resistor
     - DAC reference resistor, the loads' unit
     - 5.73
     - 8.99
     - 28 x 1
     - 8.963e+04
   * - replica_rf_top
     - RF replica, VDD side
     - 0.69
     - 8.1
     - 5 x 1
     - 1.277e+05
   * - replica_rf_bottom
     - RF replica, ground side
     - 0.69
     - 6.42
     - 2 x 1
     - 4.05e+04
   * - replica_lo_top
     - LO replica, VDD side
     - 0.69
     - 9.88
     - 1 x 1
     - 3.116e+04
   * - replica_lo_bottom
     - LO replica, ground side
     - 0.69
     - 5.63
     - 2 x 1
     - 3.551e+04
   * - gate_resistor
     - series resistor on each quad gate
     - 5.73
     - 2.51
     - 1 x 1
     - 917
   * - integrator_resistor
     - integrator resistor, one per side
     - 0.69
     - 6.34
     - 2 x 1
     - 3.999e+04
   * - rf_bias_resistor
     - RF gate bias, one per side
     - 0.69
     - 7.9
     - 1 x 1
     - 2.492e+04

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
     - 50.75 x 50.75
     - 5.18

The tail runs 1.32 mA at tt, of which a share of 0 comes from the tracking resistor and the rest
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
     - 1
     - 2.21
     - 1.14
     - 1.53
     - 
   * - 750
     - 1
     - 2.21
     - 1.11
     - 1.46
     - 
   * - 800
     - 2
     - 2.22
     - 1.04
     - 1.36
     - chosen
   * - 900
     - 1
     - 2.2
     - 0.923
     - 1.26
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
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - no tail current meets the gain
     - 
   * - 0
     - 14
     - 1.42
     - 2.2 (ff_hot_rclow+tc)
     - 1.46 (ff_hot_rclow+tc)
     - 0.994
     - 18103
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
     - 
   * - 0
     - 16
     - 1.28
     - 2.2 (ff_hot_rclow+tc)
     - 1.32 (ff_hot_rclow+tc)
     - 0.992
     - 20273
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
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
     - 1.43
     - 2.21 (ff_hot_rclow+tc)
     - 1.76 (ff_hot_rclow+tc)
     - 0.996
     - 16663
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
     - 
   * - 0.25
     - 14
     - 1.24
     - 2.22 (ff_hot_rclow+tc)
     - 1.55 (ff_hot_rclow+tc)
     - 0.997
     - 17551
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
     - 
   * - 0.25
     - 16
     - 1.1
     - 2.21 (ff_hot_rclow+tc)
     - 1.38 (ff_hot_rclow+tc)
     - 0.996
     - 19264
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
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
     - 1.37
     - 2.21 (ff_hot_rclow+tc)
     - 1.83 (ff_hot_rclow+tc)
     - 0.998
     - 16350
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
     - 
   * - 0.5
     - 14
     - 1.18
     - 2.21 (ff_hot_rclow+tc)
     - 1.58 (ff_hot_rclow+tc)
     - 0.999
     - 17189
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
     - 
   * - 0.5
     - 16
     - 1.04
     - 2.21 (ff_hot_rclow+tc)
     - 1.41 (ff_hot_rclow+tc)
     - 0.997
     - 18846
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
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
     - 1.32
     - 2.21 (ff_hot_rclow+tc)
     - 1.93 (ff_hot_rclow+tc)
     - 1
     - 16130
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
     - 
   * - 0.75
     - 14
     - 1.13
     - 2.21 (ff_hot_rclow+tc)
     - 1.67 (ff_hot_rclow+tc)
     - 1
     - 16914
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
     - 
   * - 0.75
     - 16
     - 0.99
     - 2.21 (ff_hot_rclow+tc)
     - 1.49 (ff_hot_rclow+tc)
     - 0.997
     - 18544
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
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
     - 1.17
     - 2.2 (ss_hot_rclow+tc)
     - 2.17 (ff_hot_rclow+tc)
     - 0.997
     - 15835
     - DAC unit sigma, bandwidth, step in 3 sigma, supply, tail headroom
     - 
   * - 1
     - 14
     - 0.93
     - 2.2 (ff_hot_rclow+tc)
     - 1.77 (ff_hot_rclow+tc)
     - 1
     - 16294
     - DAC unit sigma, bandwidth, step in 3 sigma, supply, tail headroom
     - 
   * - 1
     - 16
     - 0.8
     - 2.21 (ff_hot_rclow+tc)
     - 1.54 (ff_hot_rclow+tc)
     - 0.999
     - 17563
     - DAC unit sigma, bandwidth, step in 3 sigma, supply, tail headroom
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
     - 2.02
     - 1.1
     - 3.8
     - 33.3
     - 3.38
     - DAC unit sigma, gain, step in 3 sigma, supply
     - 
   * - 16
     - 0.18
     - 1.94
     - 1.1
     - 3.29
     - 26.7
     - 3.07
     - DAC unit sigma, gain, step in 3 sigma, supply
     - 
   * - 16
     - 0.25
     - 1.77
     - 1.08
     - 2.67
     - 18
     - 3.45
     - DAC unit sigma, bandwidth, gain, step in 3 sigma, supply
     - 
   * - 24
     - 0.15
     - 2.16
     - 1.04
     - 3.91
     - 28.6
     - 1.69
     - DAC unit sigma, bandwidth, gain, step in 3 sigma, supply
     - chosen
   * - 24
     - 0.18
     - 2.12
     - 1.05
     - 3.41
     - 23.2
     - 1.5
     - DAC unit sigma, bandwidth, gain, step in 3 sigma, supply
     - 
   * - 24
     - 0.25
     - 2.05
     - 1.01
     - 2.62
     - 16.4
     - 1.5
     - DAC unit sigma, bandwidth, gain, step in 3 sigma, supply
     - 
   * - 32
     - 0.15
     - 2.22
     - 0.986
     - 3.97
     - 25.8
     - 1.11
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
     - 
   * - 32
     - 0.18
     - 2.2
     - 0.992
     - 3.43
     - 21.1
     - 0.94
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
     - 
   * - 32
     - 0.25
     - 2.16
     - 0.956
     - 2.51
     - 15.2
     - 0.908
     - DAC unit sigma, bandwidth, gain, step in 3 sigma, supply
     - 
   * - 48
     - 0.15
     - 2.28
     - 0.89
     - 3.87
     - 22.3
     - 0.672
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
     - 
   * - 48
     - 0.18
     - 2.27
     - 0.898
     - 3.69
     - 18.2
     - 0.552
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
     - 
   * - 48
     - 0.25
     - 2.25
     - 0.856
     - 2.59
     - 13.6
     - 0.456
     - DAC unit sigma, bandwidth, step in 3 sigma, supply
     - 

Path delay
----------

The RF current reaches the quads through their common source node, and the RF source's 50 ohm
charges the RF gates, while the LO drives the quad gates directly. A series res_xhigh_po resistor on
each quad gate delays the LO by the same amount at tt. It comes out at 917 ohm against 57.7 fF of
gate, for 52.8 ps. The skew that remains (RF delay less LO delay) is -0.04 ps at tt, -2.66 ps at
ss_hot_rchigh, +3.87 ps at ff_cold_rclow, against the 5 ps budget. The LO is taken as driven from a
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
     - 1.05 to 1.15
     - chosen

The chosen unit is 0.5 um by 8 um, at a step of 1.15 mV at tt. It runs at gm/ID = 5.73 to 10.9, and
the reference voltage VDD - VGS spreads from 0.96 to 1.09 V over the conditions. The unit's current
sigma runs from 1 to 1.9 percent over the conditions, and the step from 1.07 to 1.22 mV.

Coupling capacitors
-------------------

Each RF coupling capacitor divides the signal against the RF pair's input, its gate capacitance and
15 fF more for Miller and the gate wiring, and that loss comes straight off the gain. The search
starts at the largest capacitor it tries and takes a smaller one only while the design misses no
more than with the largest. A res_xhigh_po resistor from the RF replica biases each gate and sets
the high-pass corner.

.. list-table::
   :header-rows: 1

   * - Loss at tt (%)
     - Capacitor (pF)
     - Worst gain (V/V)
     - Misses
     - 
   * - 2.75
     - 5.18
     - 2.22
     - bandwidth, supply
     - chosen
   * - 3.5
     - 4.04
     - 2.2
     - bandwidth, gain, supply
     - 

At tt the RF input is 146 fF, the division keeps 97.25 percent of the signal, and the bias resistor
of 24.9 kOhm puts the high-pass corner at 1.20 MHz; its highest over the conditions is 1.77 MHz.

Gain-bandwidth product
----------------------

The load resistance moves by about 1.7 to 1 over corners and temperature, so the gain is lowest
where the bandwidth is highest and the other way round. Both rows hold only if the gain at
ff_hot_rclow+tc times the bandwidth at ss_cold_rchigh+tc, both with the loads' coefficient, reaches
2.42 V/V GHz, the rows' 2.0 with 10 percent on each. With the rc factor of 0.9998 the estimate is
2.216 V/V times 1.041 GHz, or 2.307 V/V GHz.

Offset budget
-------------

The untrimmed offset is the mean of the two switched LO states at code 32. Its sigma adds the loads,
the quads' remainder once switched, the RF devices' gds acting on the quads' threshold mismatch
through the source node, and the DAC units at code 32. It must stay within a quarter of the smallest
trim range in 3 sigma, 32.5 mV, so within 8.13 mV. All figures are one sigma in mV.

.. list-table::
   :header-rows: 1

   * - Condition
     - Loads
     - Quads switched
     - RF drain
     - Total, switched
     - Total, LO at rest
   * - tt
     - 2.27
     - 0.594
     - 1.79
     - 2.95
     - 19.5
   * - ss_cold_rclow
     - 1.92
     - 0.195
     - 1.35
     - 2.36
     - 18.1
   * - ss_cold_rclow+tc
     - 2.1
     - 0.215
     - 1.48
     - 2.58
     - 19.8
   * - ss_cold_rchigh
     - 2.57
     - 0.27
     - 1.82
     - 3.16
     - 24.3
   * - ss_cold_rchigh+tc
     - 2.85
     - 0.304
     - 2.02
     - 3.51
     - 27
   * - ss_hot_rclow
     - 1.95
     - 1.34
     - 1.01
     - 2.57
     - 14.1
   * - ss_hot_rclow+tc
     - 1.76
     - 1.2
     - 0.907
     - 2.32
     - 12.7
   * - ss_hot_rchigh
     - 2.6
     - 1.78
     - 1.35
     - 3.43
     - 19
   * - ss_hot_rchigh+tc
     - 2.27
     - 1.56
     - 1.18
     - 2.99
     - 16.5
   * - ff_cold_rclow
     - 1.93
     - 0.101
     - 2.35
     - 3.04
     - 20.4
   * - ff_cold_rclow+tc
     - 2.1
     - 0.114
     - 2.58
     - 3.33
     - 22.1
   * - ff_cold_rchigh
     - 2.57
     - 0.155
     - 3.2
     - 4.11
     - 26.6
   * - ff_cold_rchigh+tc
     - 2.86
     - 0.188
     - 3.59
     - 4.59
     - 29.3
   * - ff_hot_rclow
     - 1.97
     - 1.3
     - 1.91
     - 3.03
     - 14.3
   * - ff_hot_rclow+tc
     - 1.77
     - 1.16
     - 1.71
     - 2.73
     - 12.9
   * - ff_hot_rchigh
     - 2.62
     - 1.73
     - 2.59
     - 4.07
     - 19.1
   * - ff_hot_rchigh+tc
     - 2.29
     - 1.53
     - 2.24
     - 3.55
     - 16.6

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
     - 1.21
     - 1.31
     - 3.81
     - 1.36
     - 0.0
     - 1.14
     - 35.4
     - 200
     - 6.07
   * - ss_cold_rclow
     - 680.3
     - 1.21
     - 1.31
     - 3.75
     - 1.61
     - +6.7
     - 1.07
     - 33.1
     - 186
     - 5.74
   * - ss_cold_rclow+tc
     - 745.3
     - 1.2
     - 1.3
     - 4.1
     - 1.47
     - +2.6
     - 1.08
     - 33.4
     - 188
     - 5.71
   * - ss_cold_rchigh
     - 919.6
     - 1.2
     - 1.28
     - 5.06
     - 1.16
     - -9.1
     - 1.1
     - 34.2
     - 192
     - 5.65
   * - ss_cold_rchigh+tc
     - 1025
     - 1.2
     - 1.28
     - 5.63
     - 1.04
     - -16.0
     - 1.11
     - 34.5
     - 194
     - 5.63
   * - ss_hot_rclow
     - 678.6
     - 1.22
     - 1.33
     - 2.72
     - 1.59
     - +12.4
     - 1.1
     - 34.2
     - 252
     - 6.7
   * - ss_hot_rclow+tc
     - 608.3
     - 1.23
     - 1.34
     - 2.44
     - 1.76
     - +16.7
     - 1.09
     - 33.7
     - 250
     - 6.74
   * - ss_hot_rchigh
     - 917.4
     - 1.22
     - 1.31
     - 3.67
     - 1.15
     - -2.7
     - 1.15
     - 35.7
     - 239
     - 6.58
   * - ss_hot_rchigh+tc
     - 795.2
     - 1.22
     - 1.32
     - 3.19
     - 1.32
     - +4.9
     - 1.13
     - 35
     - 255
     - 6.63
   * - ff_cold_rclow
     - 680.3
     - 1.21
     - 1.32
     - 3.64
     - 1.66
     - +3.9
     - 1.14
     - 35.3
     - 141
     - 5.69
   * - ff_cold_rclow+tc
     - 745.3
     - 1.2
     - 1.31
     - 3.98
     - 1.52
     - -0.2
     - 1.15
     - 35.6
     - 142
     - 5.66
   * - ff_cold_rchigh
     - 919.6
     - 1.2
     - 1.29
     - 4.88
     - 1.19
     - -11.8
     - 1.17
     - 36.3
     - 144
     - 5.61
   * - ff_cold_rchigh+tc
     - 1025
     - 1.2
     - 1.28
     - 5.41
     - 1.07
     - -18.6
     - 1.18
     - 36.6
     - 145
     - 5.59
   * - ff_hot_rclow
     - 678.6
     - 1.23
     - 1.35
     - 2.46
     - 1.64
     - +9.7
     - 1.18
     - 36.5
     - 258
     - 6.83
   * - ff_hot_rclow+tc
     - 608.3
     - 1.23
     - 1.36
     - 2.22
     - 1.81
     - +14.0
     - 1.16
     - 35.9
     - 257
     - 6.88
   * - ff_hot_rchigh
     - 917.4
     - 1.23
     - 1.32
     - 3.3
     - 1.18
     - -5.5
     - 1.22
     - 37.8
     - 261
     - 6.72
   * - ff_hot_rchigh+tc
     - 795.2
     - 1.23
     - 1.33
     - 2.88
     - 1.36
     - +2.1
     - 1.2
     - 37.2
     - 260
     - 6.77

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
     - 1.37
     - 0.25
     - 0.6
     - 1.3
     - 0.054
     - 0.18
     - 0.29
   * - ss_cold_rclow
     - 1.1
     - 1.41
     - 0.243
     - 0.574
     - 1.37
     - 0.066
     - 0.17
     - 0.41
   * - ss_cold_rclow+tc
     - 1.1
     - 1.41
     - 0.239
     - 0.57
     - 1.33
     - 0.063
     - 0.17
     - 0.36
   * - ss_cold_rchigh
     - 1.09
     - 1.4
     - 0.232
     - 0.561
     - 1.23
     - 0.056
     - 0.17
     - 0.22
   * - ss_cold_rchigh+tc
     - 1.09
     - 1.4
     - 0.229
     - 0.556
     - 1.17
     - 0.052
     - 0.17
     - 0.14
   * - ss_hot_rclow
     - 1.04
     - 1.38
     - 0.263
     - 0.595
     - 1.37
     - 0.036
     - 0.14
     - 0.38
   * - ss_hot_rclow+tc
     - 1.05
     - 1.39
     - 0.268
     - 0.6
     - 1.41
     - 0.041
     - 0.14
     - 0.43
   * - ss_hot_rchigh
     - 1.02
     - 1.37
     - 0.249
     - 0.58
     - 1.22
     - 0.022
     - 0.14
     - 0.21
   * - ss_hot_rchigh+tc
     - 1.03
     - 1.38
     - 0.256
     - 0.587
     - 1.3
     - 0.029
     - 0.14
     - 0.3
   * - ff_cold_rclow
     - 1.03
     - 1.37
     - 0.263
     - 0.64
     - 1.37
     - 0.09
     - 0.22
     - 0.37
   * - ff_cold_rclow+tc
     - 1.03
     - 1.36
     - 0.26
     - 0.635
     - 1.33
     - 0.087
     - 0.22
     - 0.32
   * - ff_cold_rchigh
     - 1.02
     - 1.36
     - 0.252
     - 0.622
     - 1.23
     - 0.079
     - 0.21
     - 0.18
   * - ff_cold_rchigh+tc
     - 1.02
     - 1.35
     - 0.248
     - 0.614
     - 1.17
     - 0.075
     - 0.21
     - 0.1
   * - ff_hot_rclow
     - 0.991
     - 1.35
     - 0.286
     - 0.653
     - 1.36
     - 0.065
     - 0.17
     - 0.34
   * - ff_hot_rclow+tc
     - 0.997
     - 1.35
     - 0.292
     - 0.66
     - 1.41
     - 0.07
     - 0.17
     - 0.38
   * - ff_hot_rchigh
     - 0.975
     - 1.34
     - 0.272
     - 0.632
     - 1.22
     - 0.05
     - 0.16
     - 0.17
   * - ff_hot_rchigh+tc
     - 0.983
     - 1.34
     - 0.279
     - 0.643
     - 1.29
     - 0.057
     - 0.16
     - 0.26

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
     - 1.357
     - ff_hot_rclow+tc
     - -4.4 %
   * - bandwidth
     - rf_bw_rc_ghz
     - min 1.1
     - 1.041
     - ss_cold_rchigh+tc
     - -5.4 %
   * - tail headroom
     - headroom_tail_v
     - min 0
     - 0.02231
     - ss_hot_rchigh
     - +0.022 V
   * - RF pair headroom
     - headroom_rf_v
     - min 0
     - 0.135
     - ss_hot_rchigh
     - +0.135 V
   * - quad headroom
     - headroom_quad_v
     - min 0
     - 0.3145
     - ff_hot_rchigh
     - +0.314 V
   * - skew
     - path_skew_abs_ps
     - max 5
     - 3.867
     - ff_cold_rclow
     - +22.7 %
   * - step in 3 sigma
     - trim_step_max_3s_mv
     - max 1.8
     - 1.715
     - ff_cold_rchigh+tc
     - +4.7 %
   * - monotonic in 3 sigma
     - trim_step_min_3s_mv
     - min 0.3
     - 0.6429
     - ss_cold_rchigh+tc
     - +114.3 %
   * - range in 3 sigma
     - trim_range_min_3s_mv
     - min 30
     - 32.53
     - ss_cold_rclow
     - +8.4 %
   * - DAC unit sigma
     - dac_unit_sigma_ratio
     - max 1
     - 0.862
     - ff_cold_rchigh+tc
     - +13.8 %
   * - offset budget
     - offset_budget_ratio
     - max 0.25
     - 0.1411
     - ff_cold_rchigh+tc
     - +43.6 %
   * - linear range
     - p1db_mvpp
     - min 110
     - 141
     - ff_cold_rclow
     - +28.2 %
   * - high-pass corner
     - rf_low_mhz
     - max 2
     - 1.773
     - ss_hot_rclow+tc
     - +11.4 %

The sizing limits are the specification's with margin: 10 percent on the gain, the bandwidth and the
linear range, 0.2 mA on the supply current, and the trim rows in 3 sigma. The skew budget applies at
tt, ss_hot_rchigh and ff_cold_rclow, the corners of the correlation rows. The other conditions are
listed above for reference.

Sensitivity to the combined card's coefficient
----------------------------------------------

The combined set's card multiplies the whole sheet resistance where the libs.tech/ngspice card uses
its deviation, which gives -2.47e-3/K. We take that for a slip in the model text and design to the
libs.tech/ngspice coefficient. With -2.47e-3/K the estimates would read:

- ss_hot_rclow+slip: gain 2.14 V/V, supply 1.36 mA, bandwidth 1.99 GHz
- ss_cold_rchigh+slip: gain 5.9 V/V, supply 1.27 mA, bandwidth 0.993 GHz
- ff_hot_rclow+slip: gain 1.95 V/V, supply 1.37 mA, bandwidth 2.06 GHz

Area
----

The estimated area is 20969 um2, against the stretch row's 10000 um2. It counts the drawn devices
with their dummies, resistor units with their heads and spacing, capacitors with spacing, rings at
60 percent of the devices they enclose, and 30 percent for routing.

.. list-table::
   :header-rows: 1

   * - Part
     - um2
   * - RF pair
     - 158
   * - quads
     - 85
   * - tail and reference
     - 533
   * - DAC sinks
     - 2747
   * - DAC switches and drivers
     - 81
   * - replicas and dump switch
     - 20
   * - loads
     - 793
   * - bias resistors
     - 3029
   * - gate, integrator and RF bias resistors
     - 317
   * - integrator capacitors
     - 627
   * - coupling capacitors
     - 5565
   * - guard rings
     - 2175
   * - routing
     - 4839

What the sizing could not reach
-------------------------------

The sizing leaves these checks unmet:

- supply at ff_hot_rclow+tc: 1.357 against max 1.3
- bandwidth at ss_cold_rchigh+tc: 1.041 against min 1.1

The area estimate is above the stretch row, which stays open until the layout is drawn.
