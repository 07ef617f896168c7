# tx_driver pad capacitance with ODT on

The budget is 600 fF at 800 MHz with ODT on, measured by `tx_driver_tb` on the schematic. With ODT on, the pad sees every device of the idle legs (the pull-downs of all three segments and the pull-up of segment 2) through the leg bases of about 140 ohm, which hide almost nothing at 800 MHz (omega R C is about 0.2). Moving the bases and trims from res_generic_po to units of res_high_po removed most of the poly capacitance, and holding the pull-down trims and segment 2's pull-up trims off in ODT removed their channels. What remains is mostly the junctions and gate overlap of the switches. Making the switches narrower cuts that, but the larger drop across a narrow switch bends the leg's I-V: the pull-down leg's resistance rises towards the L1 level and the pull-up's falls at low drop, so L1 sits high and the top eye (L0 to L1) shrinks. The pull-down leg weighs about twice as much as the pull-up in that eye.

The figures below compare the pad capacitance with the top eye at the driver, read as static levels into 60 ohm to VDDQ at the ZQ codes in a scratch deck at ss_hot (outside signoff). The design before these attempts had 1212, 1249 and 1147 fF at tt, ss_hot and ff_cold, and eyes of 341.3, 343.4 and 342.6 mV at ss_hot.

## Attempt 1: narrow switches (commit eb6f543)

Bases of 28 res_high_po units, trims of unit res_high_po resistors, pull-down switch 64 um (8 % of the leg), pull-up switch 240 um (9 %), trim switches 15 % (NMOS) and 50 % (PMOS) of their trim legs, trims held off in ODT, rail wire estimates scaled with the switch widths. `tx_driver_tb` on the schematic gave 484, 569 and 427 fF at tt, ss_hot and ff_cold, so the budget was met. Not kept: from 0.9 to 1.45 V across the leg the pull-down's resistance rose 4.4 %, and from 0.9 to 0.3 V the pull-up's fell 6 % (ss_hot), so the eyes at ss_hot became 324.5, 353.1 and 352.9 mV. The top eye lost 17 mV, which the write eye cannot spare.

## Attempt 2: pull-down switch 100 um

Pull-down switch 100 um (5 %), NMOS trim switches 10 %, pull-up switch 240 um, PMOS trim switches 30 %, otherwise as attempt 1. The scratch AC deck (the `tx_driver_tb` ODT measurement at the codes nearest 120 ohm at VDDQ/2) gave 641 fF at ss_hot, and the eyes at ss_hot were 335.4, 345.9 and 346.1 mV. Not kept: still over the budget, and the top eye 6 mV short of the design before.

## Attempt 3: kept (commits eb195a4 and 2c85fb8)

Pull-down switch 120 um (4 %), NMOS trim switches 12 %, pull-up switch 300 um (7 %), PMOS trim switches 20 %, trim switches as unit devices with m. After the trim range was recentred, `tx_driver_tb` on the schematic gives 639, 679 and 593 fF at tt, ss_hot and ff_cold, against 1212, 1249 and 1147 before. The eyes at ss_hot are 336.2, 344.9 and 346.1 mV, so the top eye is 5.1 mV (1.5 %) smaller than before, against a pad capacitance cut by 570 fF. The lane and model benches have not been rerun on it. The budget stays open at 679 fF. Meeting it would need the legs' I-V kept straight with less switch width, or a review of the budget against the top eye.
