# Single-finger loads in the array drawing

## Failure
When the loads went from two 3.75 um fingers to one 7.5 um finger, the
layout script built a GDS with metal 2 spacing, metal 3 spacing and metal 3
area errors near the load drains, and LVS failed. Once those were mended,
putting metal 1 on the load source strips gave 70 metal 1 area errors.

## Cause
With two fingers the drain was the middle strip. With one finger it is an
outer strip, and the slice's metal 3 out bar ended 0.015 um short of the last
load's drain stack, so that load was left off out and its stack sat too close
to the bar's end. The dummy slices' load gates were left floating next to
their drains, which gave the metal 2 spacing errors and 14 extra loads in
LVS. The device generator also places a contact half way along every strip,
and on a strip without metal 1 its pad is under the minimum metal 1 area.

## Fix
The out bar ends at the last load's drain, each dummy load's gate column
joins its drain on a short metal 2 bridge, the source strips carry metal 1
for the two-spot current, and the drain strip's mid-way contact gets a metal 1
pad of legal area. The drain strips stay on local interconnect, because metal
1 along them put 6.8 fF more on every out. `signoff run
signoff/wta_array.toml` then ended SIGNOFF PASS at commit 447dfc3.
