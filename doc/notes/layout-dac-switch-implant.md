# Trim DAC switch implant spacing

## Failure
With the switches in the gap, KLayout's deck reported nsdm.1 (n implant
spacing under 0.38 um) between bit 4's switch and bit 3's, at (8.48, 6.052)
(`signoff run signoff/trim_dac.toml --only drc,lvs,pex` on a trial build
before commit b83833f). Magic's rules found nothing.

## Cause
Magic writes the n implant grown around each diffusion and fills the notch
between the wide switch and the lower row with it. The corner of that fill
came 0.378 um from the implant of bit 3's switch, which stands 0.64 um
higher and one pitch to the right.

## Fix
Moving the wide switch 0.25 um to the left only moved the error, so the
upper switches were raised as well, from 0.42 um to 0.45 um above the out
line. Both are kept. The implants then clear by more than 0.38 um.
