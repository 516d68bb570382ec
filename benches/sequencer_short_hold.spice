* SEQUENCER BUILD
* A 64-period power-up hold, for decks whose channel starts at its operating point (start.spice)
* and whose figures come after a strobe. The first strobe's 64-period count outlasts it anyway.
* Its outputs leave 12 ns after the clock edge, more than the largest time step (10 ns), so that
* no output cuts back a step that Icarus has already run past, which it cannot undo.
.model seq_cosim d_cosim delay=12n simulation="ivlng" sim_args=["$ROOT/build/rtl/rishold_seq_short_hold.vvp"]
