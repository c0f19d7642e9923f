"""The offset bench around the correlator, as ngspice reads it."""

from pathlib import Path

TRIM_BITS = 6
TRIM_SOURCES = tuple(f"vtrim{bit}" for bit in reversed(range(TRIM_BITS)))
LO_SOURCE = "vlo"

# the peaks of the 600 mVpp template, as a differential split
LO_PEAK_V = 0.3


def deck(header, netlist):
    """The bench text. The session alters the trim and LO sources, so each starts at zero."""
    header, netlist = Path(header).absolute(), Path(netlist).absolute()
    trims = "\n".join(f"{name} trim{name[-1]} 0 dc 0" for name in TRIM_SOURCES)
    pins = " ".join(f"trim{name[-1]}" for name in TRIM_SOURCES)
    return f"""* correlator offset: the LO held at one template peak at a time, RF quiet
* The LO follows LOCM through VCVSs (LOP = LOCM + lo/2, LON = LOCM - lo/2), so the dc value of
* vlo is the differential split. The session sets it to +{LO_PEAK_V * 1e3:g} and -{LO_PEAK_V * 1e3:g} mV in turn,
* and each trim source to 0 or vdd.

.include {header}
.include {netlist}

* A start near the outputs' level, and outputs held to about 10 uV
.nodeset v(outp)=1.37 v(outn)=1.37 v(locm)=1.33
.option reltol=1e-5

.param ibias=20u

vsup vdd 0 {{vdd}}

* the reference draws from the same supply
ibias vdd ibias dc {{ibias}}

* RF quiet
vrfp rfp 0 dc 0
vrfn rfn 0 dc 0

* LO about LOCM
{LO_SOURCE} lo 0 dc 0
elop lop lop_half locm 0 1
elop_half lop_half 0 lo 0 0.5
elon lon lon_half locm 0 1
elon_half lon_half 0 lo 0 -0.5

vdump dump 0 dc 0

* trim code, MSB first
{trims}

xdut rfp rfn lop lon locm outp outn intp intn dump {pins} ibias vdd 0 correlator

.end
"""
