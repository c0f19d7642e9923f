"""The offset bench around the correlator, as ngspice reads it."""

from pathlib import Path

TRIM_BITS = 6
TRIM_SOURCES = tuple(f"vtrim{bit}" for bit in reversed(range(TRIM_BITS)))
LO_SOURCE = "vlo"

# the peaks of the 600 mVpp template, as a differential split
LO_PEAK_V = 0.3
CLOCK_HZ = 1.024e9
PERIOD_S = 1 / CLOCK_HZ
EDGE_S = 50e-12

# the operating points hold the outputs to about 10 uV; a transient keeps ngspice's default
OP_RELTOL = 1e-5
TRANSIENT_RELTOL = 1e-3

START_NODES = ("outp", "outn", "intp", "intn")
HOLD_SOURCE = "vhold"
HOLD_PULSE = "pulse(1 0 0 1p 1p 1 2)"


def picoseconds(seconds):
    return f"{seconds * 1e12:.10g}p"


def clock():
    """The template on the LO as a pulse, from its low peak at t = 0."""
    edge = picoseconds(EDGE_S)
    return f"pulse({-LO_PEAK_V:g} {LO_PEAK_V:g} 0 {edge} {edge} {picoseconds(PERIOD_S / 2 - EDGE_S)} {picoseconds(PERIOD_S)})"


def deck(header, netlist):
    """The bench text. The session alters the trim, LO and start sources, so each starts at zero."""
    header, netlist = Path(header).absolute(), Path(netlist).absolute()
    trims = "\n".join(f"{name} trim{name[-1]} 0 dc 0" for name in TRIM_SOURCES)
    pins = " ".join(f"trim{name[-1]}" for name in TRIM_SOURCES)
    starts = "\n".join(f"vstart_{node} start_{node} 0 dc 0\nsstart_{node} {node} start_{node} hold 0 startswitch"
                       for node in START_NODES)
    return f"""* correlator offset: the LO held at one template peak at a time, or clocked, RF quiet
* The LO follows LOCM through VCVSs (LOP = LOCM + lo/2, LON = LOCM - lo/2), so the dc value of
* vlo is the differential split. The session sets it to +{LO_PEAK_V * 1e3:g} and -{LO_PEAK_V * 1e3:g} mV in turn,
* and each trim source to 0 or vdd. A transient runs the template clock from the pulse of vlo.

.include {header}
.include {netlist}

* A start near the outputs' level, and outputs held to about 10 uV
.nodeset v(outp)=1.37 v(outn)=1.37 v(locm)=1.33
.option reltol={OP_RELTOL:g}

.param ibias=20u

vsup vdd 0 {{vdd}}

* the reference draws from the same supply
ibias vdd ibias dc {{ibias}}

* RF quiet
vrfp rfp 0 dc 0
vrfn rfn 0 dc 0

* LO about LOCM
{LO_SOURCE} lo 0 dc 0 {clock()}
elop lop lop_half locm 0 1
elop_half lop_half 0 lo 0 0.5
elon lon lon_half locm 0 1
elon_half lon_half 0 lo 0 -0.5

vdump dump 0 dc 0

* trim code, MSB first
{trims}

xdut rfp rfn lop lon locm outp outn intp intn dump {pins} ibias vdd 0 correlator

* Start levels of a transient. The switches close only for the transient's own operating point
* (vhold falls at 1 ps), so the outputs and the integrator start at the vstart levels instead of
* taking 100 ns to reach their running means. Open, each leaks under 2 fA.
{HOLD_SOURCE} hold 0 dc 0 {HOLD_PULSE}
.model startswitch sw vt=0.5 vh=0.1 ron=1m roff=1e15
{starts}

.end
"""
