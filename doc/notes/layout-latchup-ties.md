# Tails too far from a substrate tie

## Failure
Magic's full DRC rules reported LU.2 errors (n-diffusion more than 15 um from
a p-tap) in the middle of every tail.

## Cause
A tail finger is 20 um tall, and the only substrate ties were the strips below
the tails and above the inputs.

## Fix
A p+ tie column stands between every pair of neighbouring tails and at both
ends, tied through stacked vias to the vss plate. That needed the pitch to
grow from 18.4 to 18.6 um, which is still under the 19 um limit in the Layout section of the dapsel
architecture.
