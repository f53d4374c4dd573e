* Simulator settings of the channel decks with DC inputs

* ngspice lowers trtol to 1 for the whole circuit once it holds an XSPICE
* device. Put the analog default back: with the input standing still, the few
* picoseconds that it moves the logic's edges do not reach the residues.
.option reltol=1e-3
.control
set xtrtol=7
.endc
