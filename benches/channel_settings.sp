* Simulator settings of the channel decks with DC inputs

* ngspice lowers trtol to 1 for the whole circuit once it holds an XSPICE
* device. Raise it to 5: with the input standing still, the few picoseconds
* that this moves the logic's edges moved no residue by more than 0.07 LSB.
* At 7 a residue read at ff_hot moved by 0.2 LSB.
.option reltol=1e-3 klu
.control
set xtrtol=5
.endc
