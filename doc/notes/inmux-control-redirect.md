# Comparisons in the control section

In an ngspice control section the characters `<` and `>` redirect input and output. A line such as `let ok = v(ph1) < 0.1 * v(vdd)` read the file "0.1" instead of comparing, which left the phase check false and voided every figure of the first inmux run ("0.1: No such file or directory" in the log).

The benches write comparisons as `lt`, `gt`, `le` and `ge`. The same redirection is useful on purpose: `meas ... > /dev/null` keeps intermediate measurements out of the figures that signoff judges.
