# Power measures failed after a control-block run

The first power bench ran its transient from a .control block and computed power_mw by .meas param lines. The log showed each average twice, and the param measures then failed with 'insertnumber: fails'.

ngspice evaluated the .meas cards once in the run and again when the control block ended, and a param measure that is already a number cannot be substituted a second time.

The power bench is now a plain batch deck with .tran, .save and .meas, and no control block. It prints power_mw once.
