# The dc parameter and the DC keyword of sources

The bench sensor reads the fraction of dC full scale as `.param dc`. ngspice substitutes parameters by name on every element line, so a source written as `Vsum sum_src 0 dc 1.5 ac 1` became `Vsum sum_src 0 0.5 1.5 ac 1` and the run stopped with "unknown parameter (1.5)" (inmux bench at tt, first run under `signoff sim`).

Every deck that includes the bench sensor must therefore give source values without the `dc` keyword (`Vsum sum_src 0 1.5 ac 1`). `alter NAME = VALUE` in the control section is not affected by the rename, but the bench uses that form as well.
