# CPU time of the whole modulator

The plan budgets 1.3 s of CPU per simulated microsecond for the whole
modulator. The first cut, about 380 PSP transistors, measured 46 s per
microsecond with the first settings (trtol forced to 1 by the d_cosim
bridges, `reltol=1e-4`, a 2 ns step ceiling) and about 11 s with the ones
it keeps (`set xtrtol=7`, `reltol=1e-3`, `method=gear`, a 10 ns ceiling).
About 80 % of the time is device evaluation, at about 150 time points a
clock cycle and seven Newton iterations a point, most of them within 20 ns
of each clock edge.

The long rows therefore do not fit CI. Cutting the time needs fewer
transistors evaluated each iteration (the static decode of the input stage,
the clock generator) and fewer time points at each edge; that work is open.
