# Wide tap tracks in the OTA layout too close to the next track

When the tracks and trunks of the nets that carry the bias currents (vdd, vss, tail, tailc, foldn, foldp, outp, outn, botn, botp) were widened to 0.8 and 1.0 um, the kit's KLayout deck found 9 M3.b (Metal3 space 0.21 um) and 2 M3.e (0.24 um beside a wide line) errors, and Magic's DRC 61. Each row's first source/drain track was still placed 0.45 um above the tap strip's centre, which left 0.3 um for a tap track 0.3 um wide. The tap's track is of vss or vdd and had become 0.8 um wide, so only 0.05 um were left.

The first source/drain track of a row is now placed 0.3 um above the tap track's own edge, from that track's width. Both DRCs pass.
