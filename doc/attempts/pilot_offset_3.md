# Offset with the pilot reference on, attempt 3: rotating the roles of squarers 2 and 3

Making each device group in turn four times wider (the Ib mirror, the IB copies, the fold, the T copies, the loop devices, the K devices, the tail mirror and the input devices) with the same mismatch draws moved no sample by more than about a third, so the offset has no single source. The gains of the two paths from IN2 differ through every stage of both squarers.

Exchanging the roles of squarers 2 and 3 and of IN2's two copies, so that each squarer spends equal time on each path, averages the two path gains. `make experiments` runs the four states of the rotation as netlist variants of the schematic core with the same draws, at typical with five samples, and takes their mean. The DC that a 100 nA sine on IN2 leaves fell from -0.69 to +0.59 nA (static) to at most 0.04 nA (rotated).

The rotation is not built. It needs current switches at the squarer inputs and outputs, a rotation count from the calibration logic held in step with the 48-cycle windows and the pilot periods, charge injection at each change well under 0.1 nA on average, and a new layout of the core. Until then the row stays open with its best figure, 0.90 nA at slow on the extracted core.
