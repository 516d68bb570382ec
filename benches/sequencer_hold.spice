* SEQUENCER BUILD
* the product's 256-period power-up hold
.model seq_cosim d_cosim delay={seq_delay} simulation="ivlng" sim_args=["$ROOT/build/rtl/rishold_seq.vvp"]
