# Turn-off charge of the down source 50 % larger than the up source

Once the clamps worked, the charge that reaches vc after the switch edge was 15.7 fC for the up source and 23.2 fC for the down source at the typical corner. Both arrays had the same gate area, but the 3 by 3 µm N unit ran at 185 mV of overdrive against 143 mV for the 6 by 1.5 µm P unit, so the down source held about a third more channel charge, and that charge returns to vc when the channel vanishes.

We reshaped the N unit to 3.9 by 2.3 µm, the same area at 139 mV, which brought the difference to 4.5 fC. Sizing the clamps against each other (NMOS 4 µm, PMOS 2 µm) and the later change to the upb driver moved it to 0.4 fC at typical, 3.4 fC at slow and 0.8 fC at fast. The charge of each pulse beyond its flat current, turn-on and turn-off edges together, matches within 0.6 fC at typical and fast and 1.6 fC at slow.
