# Switched fixed sink on out and the kick on vbdac

## Failure
A fixed sink on every out was tried as a cheap source of decision current,
because it adds to the load current near v* but only once to the bright
row's load in the two-spot state, where a µA of tail adds four. It was
sixteen trim units (W = 1, L = 4, 5 µA) a row on vbdac behind a drain switch
that preset_b opens, like the tail switch. The decide deck at ff_hot gave
16.03 ns against 17.78 ns, but the release showed vbdac jumping from 0.701 V
to 0.739 V with 32 units a row and recovering over some 100 ns, and the dark
rows' outs falling to 1.13 V in the two-spot frame at ss_cold, pulled down
by their kicked sinks. The same sink without the switch gave 17.50 ns, so
nearly all of the gain was the kick. Schematic array, 47.5 fF on every out,
`signoff sim` of decide and twospot, nominal devices.

## Cause
While the switch is open the units' drains fall to vss and their channels
sit in triode under vbdac. At release the drains jump up and the channel
charge of 128 to 256 units of 4 µm² leaves through their gates onto vbdac,
a diode node at 5 µA with several pF of gate on it. The trim units share
that node, so every row's trim current rises with its code for tens of ns,
and the weight of a trim step during the decision is no longer the one the
calibration meant. This is the hazard that kept the tail switch on the
drains of short tail units and off vb (failure note on the tail switch's
kick).

## Fix
None kept. An unswitched fixed sink has no kick but draws its current
through preset, and 5 µA a row bought only 0.28 ns for 0.072 mW, so the
decision time was bought with the vc keeper instead (design notes, Room to
decide). A diode-connected sink (nfet_01v8, W = 0.42, L = 12, gate on out)
was slower still, 19.99 ns, because its conductance on out subtracts from
the loads' regeneration.

## Status
Dropped. A fixed sink would need its own bias, decoupled like vb, and
units small enough to carry little channel charge yet matched well enough
for the offset, which pull against each other.
