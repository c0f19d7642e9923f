"""Sizing of the correlator as code, from the gm/ID tables and the kit's passive models."""
