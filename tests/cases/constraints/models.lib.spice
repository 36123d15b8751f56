* Model library without devices, for constraint decks whose ngspice run is replaced in the test.
.lib tt
.endl tt
