# Parameter order in the bench sensor

The first tracking run at dc = 1 read the word of dc = 0.5. The bench sensor
defined `.param dc = 0.5` as a default, and ngspice keeps the last
definition of a parameter, so the default written after signoff's
`.param dc=1.0` replaced it.

The bench sensor now defines no parameter that a run sets. Each deck that
does not sweep dc sets it above the include, as it sets `supply_start`.
