# Bias diode on the wrong net

## Failure
The first operating point of bias_mirror gave vb = 20.7 V at tt.

## Cause
A rename of the reference node left the diode devices' gates on a net that
nothing drove, so the 10 uA reference charged vb without a path to ground.

## Fix
The diode devices have gate and drain on vb. The probe deck's operating point
then gave vb = 0.67 V at ss_cold.
