* Model library without devices, for decks that hold only ideal elements.
.lib tt
.endl tt
