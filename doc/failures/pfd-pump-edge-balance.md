# Up charge ahead of down at zero offset

With the pfd's two output branches built alike, the charge bench crossed zero at -21 ps at the typical corner and -65 ps at the slow corner. The pump loads upb and dn differently, and the up source node swings from the vc replica to vdd through a PMOS switch while the down node swings to vss through an NMOS switch, so the up source delivered more charge than the down source at zero offset, most of all at the slow corner. Making the upb driver's rise faster alone moved the slow crossing by only 14 ps, because the charge at the end of a short pulse is small while the source is still coming up.

We slowed the upb fall (NMOS 0.84 µm) and sped its rise (PMOS 1.68 µm), leaving the dnb driver as it was. The full sweep now crosses zero at 0.2 ps at typical, -30.3 ps at slow and +11.1 ps at fast.
