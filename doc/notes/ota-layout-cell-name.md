# The OTA's top cell took the name of its save path

After layout/ota.tcl ran cleanly, `signoff run signoff/ota.toml --only drc,lvs` failed both checks with "build/layout/ota.gds has no cell ota with shapes; its top cells are build/layout/ota". The script ran `save build/layout/ota.mag` before `gds write build/layout/ota.gds`. Magic 8.3 renames the edit cell to the path it is saved under, so the GDS written after it had a top cell called build/layout/ota.

The script now writes only the GDS, which is what signoff/ota.toml reads, and no .mag.
