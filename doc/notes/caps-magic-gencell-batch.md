# The kit's capacitor generator in Magic batch mode

`magic::gencell sg13g2::cap_cmim NAME w 13.44 l 13.44` under
`magic -dnull -noconsole` printed "Box tool must be present" and "Couldn't
find a cell use named" the instance. It also printed "The box isn't in the same
window as the cursor". The unit's cell was created, but no instance was
placed in the edit cell, because the procedure places it through the box
and window of an interactive session.

The layout scripts call the generator's own steps instead:
`magic::gencell_defaults` and `sg13g2::cap_cmim_check` for the parameters,
then `sg13g2::cap_cmim_draw` into a cell of its own, which gets the
generator's library, gencell and parameters properties. Each unit is then
placed with `getcell`. The drawn units extract as cap_cmim with the
schematic's w and l.
