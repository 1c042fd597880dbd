* ----------------------------------------------------------------------------
* conditions.spice  nominal bench conditions
* ----------------------------------------------------------------------------
* IREF, the start-up kick and an optional supply step with a 100 ps edge.
* signoff repeats the header's .param lines after a deck, and
* scripts/vco.tcl does the same in the decks it writes, so a value that the
* header sets (signoff sim --at iref=90e-6) takes precedence.

.param iref=100u kick=10u vstep=0 tstep=1
