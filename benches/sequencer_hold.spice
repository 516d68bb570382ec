* SEQUENCER BUILD
* the product's 256-period power-up hold
* Its outputs leave 12 ns after the clock edge, more than the largest time step (10 ns), so that
* no output cuts back a step that Icarus has already run past, which it cannot undo.
.model seq_cosim d_cosim delay=12n simulation="ivlng" sim_args=["$ROOT/build/rtl/rishold_seq.vvp"]
