# Benches of passive cells and the supply parameter

The first run of the capacitor rows ended in a sign-off error: the decks
never use {vdd}, which every corner sets. The arrays have no supply, and
stepping the plates by vdd would only rescale charge that the rows divide
out. Each row now says so in its reason, and signoff prints the reason as
a note.
