# Push larger on the lock bench than in the hand runs

The hand runs that chose the injector's dummies used 50 steps a cycle, band 9 (5.73 GHz with the dummies), the tank loads as capacitors and no samplers, and they gave a mean push of +0.065 rad and 13.6 MHz up, 8.5 MHz down at typical. The lock bench, at 100 steps a cycle, band 4 (5.99 GHz), the real divider, buffer and samplers and the tuning pole, gives a push of +0.157 rad at the middle of the range and 17.2 MHz up, 4.75 MHz down at typical.

The cause is not known yet. Two candidates are the smaller tank capacitance of band 4, against which the switch and dummy channels weigh more, and the samplers' coupling capacitors. The next run is the same bench with the dummies removed, which shows whether they still help in band 4, followed by the dummy width and the pulse_b lag swept on the bench itself.
