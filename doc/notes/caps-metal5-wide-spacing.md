# Metal5 shield spacing in the capacitor arrays

The first Metal5 shields between the rows of caps_int1 were spaced 0.5 um
from the bottom plates, and the kit's DRC deck reported 34 violations of
M5.f (0.6 um from a Metal5 line wider than 5 um over a parallel run of more
than 10 um). The bottom plates are 14.64 um wide, so the wide-metal spacing
applies rather than the 0.21 um minimum. The shields are now 0.8 um wide in
the 2.0 um gap, 0.6 um from each plate, and the deck reports nothing.
