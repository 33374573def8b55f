# buf power

The buffer draws 8.3 mW at tt, against the 5 mW planned for it. Swing at ss sets the size of the chain, and the chain's switched capacitance sets the power. The two 100 fF loads alone take 1.7 mW at tt, and a 16 µm output stage with its predriver about as much again, since the output gate must see 20 to 40 ps edges at ss for the output to come within 10 % of both rails. The gain stages draw about 1.6 mW, and the tailed input pair, which keeps the tank's common-mode second harmonic out of the chain, 0.85 mW more.

Smaller chains did not reach 90 % at ss, even from a pure 0.45 V sine. A 20 µm output stage gave 97 % for 8.6 mW, a 16 µm one 93 % for 7.6 mW, and a 12.5 µm one with an AC-coupled output 68 %. Dropping the second gain stage saved about 1 mW but left 61 % at ss. On the real tank the power is 6.0 mW at ss and 10.1 mW at ff. The 3.1 mW over the first buffer compares with the 10.1 mW that the first closed loop measured for the whole design at tt, against its 30 mW limit.
