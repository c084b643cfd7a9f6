# Synthesis picked power-domain cells

abc mapped parts of the first encoder netlist onto lpflow_isobufsrc and lpflow_inputisolatch cells. These are isolation cells for a switched power domain, which the encoder does not have, and the stock flow never places them.

rtl/encoder_synth.tcl now keeps lpflow and probe cells out of dfflibmap and abc.
