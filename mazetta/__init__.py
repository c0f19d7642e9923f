"""mazetta: the coherent correlator front end of an IR-UWB tag on SKY130."""
