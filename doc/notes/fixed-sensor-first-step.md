# Fixed sensor on the first time step

The first fixed-sensor run at ff_hot (dc = 1) stopped at 5 ps with "timestep too small" on excp. The sensor was two ideal capacitors straight from excp to the pin, and with `uic` the step into the excitation's starting level then charges the pin through no resistance at all. The kit's cap_cmim, which the tracking sensor uses, carries 55 mohm in series and runs.

Each branch of the fixed sensor now has 10 ohm of lead and electrode resistance between the pin and its capacitors, which a separate sensor chip and its bond wires have in any case (a 25 ps time constant with 2.5 pF). The same run then went to its end with an error of 1.76 % of full scale.

The same failure showed that the check for a stopped run read `time[length(time) - 1]`, which is an error when the run stopped on its first step and `time` is a scalar, so the rows were written from one point. signoff voids such a run for its ngspice error, so no figure came of it, but every deck now takes the end time as `vecmax(time)`.

At ff_hot and dc = 0 the run then stopped at 5 ps again, on a gate node of the input stage. Neither a separate dC_X cut from the pin by 1 Tohm nor a single capacitor of C_N + dc x dC_FS moved it, and short copies of the tracking and test-mode decks stopped the same way at ff_hot. The stop came with the drawn OTA's extraction in the models configuration (see the design review), and with the OTA on its schematic every fixed-sensor start at the four corners went through. The sensing branch stays one capacitor of C_N + dc x dC_FS, which is what a separate sensor presents.
