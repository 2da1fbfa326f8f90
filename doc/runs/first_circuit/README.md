# Runs of the first circuit

Recorded runs of the first circuit (every block a schematic, the bank with
estimated wire loads, the first bias without sleep), kept for the review
table's history. The design has changed since (sleep, the drawn bank, the
keeper current, the fill, tail and L): these figures are not those of the
present design, whose runs stand one folder up.
