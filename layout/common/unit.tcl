# ----------------------------------------------------------------------------
# unit.tcl  plate painting, port labels and the kit's MIM unit
# ----------------------------------------------------------------------------
# Sourced with cell and unit_w set; leaves the cell loaded in microns.

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- unit
set params [magic::gencell_defaults cap_cmim sg13g2 \
    [list w $unit_w l $unit_w doports 0]]
set params [sg13g2::cap_cmim_check $params]
load ${cell}_unit -silent
sg13g2::cap_cmim_draw $params
property library    sg13g2
property gencell    cap_cmim
property parameters $params

load $cell -silent
units microns
snap internal
