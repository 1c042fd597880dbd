* ----------------------------------------------------------------------------
* conditions.spice  nominal bench conditions
* ----------------------------------------------------------------------------
* IREF, the start-up kick, an optional supply step with a 100 ps edge, an
* optional sleep (EN low from sleep_from to sleep_to, with IREF off from
* sleep_from to ahead before sleep_to), and the inductance in series with
* the inductor's center tap in the tank benches, the inductor's series
* resistance a half (rs, Q 12 at 2.513 ohm) and the tail code (amp).
* signoff repeats the header's .param lines after a deck, and
* scripts/vco.tcl does the same in the decks it writes, so a value that the
* header sets (signoff sim --at iref=90e-6) takes precedence.

.param iref=100u kick=10u vstep=0 tstep=1 sleep_from=1 sleep_to=2 ahead=50n lct=0
.param rs=2.513 amp=5
