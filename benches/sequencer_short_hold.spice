* SEQUENCER BUILD
* A 64-period power-up hold, for decks whose channel starts at its operating point (start.spice)
* and whose figures come after a strobe. The first strobe's 64-period count outlasts it anyway.
.model seq_cosim d_cosim delay={seq_delay} simulation="ivlng" sim_args=["$ROOT/build/rtl/rishold_seq_short_hold.vvp"]
