# Switch resistance at 125 C

The crossing run at ss transistors with bcs passives (125 C, 3.0 V) gave 1155 ohm for the swtg cell at 1.5 V against the 1 kohm budget, and 230.8 ohm for the xin transfer switch against 200 ohm. The ss_hot sign-off corner gives exactly the same values, because an on-resistance from an operating point does not depend on the passive corner. The budget is stated at ss_cold (762 ohm and 153.7 ohm there), but these switches are worst hot: at 3.0 V the swtg resistance rises from 762 ohm at -40 C to 1155 ohm at 125 C.

No row fails. The xin time constant is about 1.2 ns against a 240 ns phase, and integrator_settling holds at 148.8 ns at the same corner.

The proposed fix is a quarter more width: swtg 7.5 um / 20 um (from 6 um / 16 um) and the xin transfer switch 36 um / 96 um (from 30 um / 80 um). A trial at ss_hot on a copy of the netlists gave 932 ohm and 192 ohm, with C_xin 0.066 pF larger in every position. It is not applied yet, because both cells are shared and the clock generator, input-stage and tracking runs must be repeated with it (document "Crossing corners", section 4).
