# Via contacts of the OTA layout flush with their metal

The first run of layout/ota.tcl gave 1,585 errors in Magic's own DRC: 1,280 "Metal2 overlap of via2 < 0.045 in one direction", 260 of the same for Metal3 over via3, 36 for Metal3 over via2, 27 "Metal2 minimum area" and 18 "Metal1 overlap of Via1". The script painted each via2 and via3 contact 0.3 um high, as high as the 0.3 um Metal3 track it sat on, and ended each Metal2 stub at the contact's edge. Magic's contact area is the cut plus its smallest surround, so its metal needs another 0.045 um past it on two opposite sides, which neither the track nor the stub gave. The tap's via stack had a 0.3 by 0.4 um Metal2 pad, under the 0.144 um2 minimum.

The contacts are now 0.2 by 0.2 um inside the 0.3 um tracks (0.05 um of Metal3 above and below), the stubs run 0.05 um past them, and the tap's stack has a 0.2 by 0.8 um Metal2 pad. Magic's DRC counts 0 and the kit's KLayout deck passes.
