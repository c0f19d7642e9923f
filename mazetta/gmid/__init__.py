"""gm/ID tables of nfet_01v8 and pfet_01v8 from batch ngspice sweeps, and their lookup."""
