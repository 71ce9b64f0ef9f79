# Tail switch and the kick on vb

## Failure
The tails were to draw current only while deciding, through a switch
between each row's tail drains and vc that preset_b opens during preset.
With the old tails (eight units of W = 10, L = 4 a row, in weak
inversion) the first frames after release went wrong: vb rose by about
53 mV at release, the tail current about doubled for tens of ns, and the
two-spot frames at ss_cold came out two-hot with a trough of 0.37 V. These
were runs of the decide and twospot decks on schematic rows with about
58 fF of estimated wiring on each out, outside the sign-off.

## Cause
While the switch is open the tail drains fall to vss and the long
channels sit in deep triode under vb. At release the drains jump up, and
the channel charge of 64 devices of 40 um2 each (2560 um2) leaves through their
gate capacitance onto vb in the channel transit time, about 10 ns at
L = 4. vb is a diode node at a few uA, so it cannot sink the charge
quickly, and the mirror runs at the kicked bias until vb recovers.
Decoupling alone does not help, because the gate capacitance of the L = 4
tails is itself about 43 pF, so a capacitor large enough to hold vb would
have to be several times that.

## Fix
The tail became short units in moderate inversion (W = 0.5, L = 0.5,
2.5 uA each, 24 um2 of gate in all), which carry about a hundred times
less channel charge, and vb gained about 16 pF of PMOS decoupling to vdd
(twenty pfet_01v8 of W = L = 10 in bias_mirror). The release deck
(benches/release.sp, sweeps/release.toml, schematic) gives the tail
current 2 ns after release within 1 % of its settled value, a kick on vb
of 0.9 to 2.4 mV and a switch drop of 15 to 20 mV at tt, ss_cold and ff_hot
with twelve units a row (`make release` at commit 7869cec).

## Status
Fixed. The release deck stays outside CI and is rerun when the tail, the
switch or the bias change.
