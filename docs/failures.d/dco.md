# DCO, bias and output buffer: design failures

## The ring stuck in a common-mode latch
The first ring held p1 low while disabled and released it at enable. From the all-low start the
two halves of the ring stayed equal (p and n of every stage at the same level), the latches
fought the main inverters and the ring drew current without oscillating. Cause: a symmetric
start, which the pseudo-differential ring keeps. Fix: the first stage is gated by `en` (a
series device and a hold device on each side), so that a disabled ring rests at p1 high and n1
low, a differential state, and restarts in its differential mode.

## Gate-cap band bank too weak when off
The band bank started as nfet gate caps with the channel on the code line. Switched off, a cap
kept about 57 % of its effect, so the top band was only 650 MHz. Fix: each band unit is a MIM
cap in series with an nfet switch to ground, whose off-state residue is the switch junction
in series with the MIM.

## Ring too slow with pfets at twice the minimum length
With every device at L = 0.3 µm the bare ring (no caps) ran at 730 MHz at tt, because the
pfet at that length has a threshold near 1 V. Fix: ring pfets at the minimum length; the nfets
keep twice the minimum length.

## Period depended on the bias history
With the whole header starved from `vbp`, the same code read up to 10 ps apart within one run.
The header ran with only about 0.23 V of overdrive, so the millivolts by which the bias lines
settle for some 300 ns after the ring starts moved the ring supply. Fix: a plain header carries
most of the current and a header on `vbp` about 1/8 of it, with its gate behind an RC filter;
the bias lost its own decoupling caps and settles faster.

## Binary weights broken across the cap corners
Band bits made of MIM caps of scaled size lost their binary ratio at the cap corners, because the
corner's edge bias changes a small cap by a larger share than a large one. At ss the step from
band 127 to 128 went down, at ff it left a gap. Fix: every band bit is built of one unit MIM,
repeated, and a bit's switch is its units' switches drawn apart.

## Superposition from band 0 misread the slow corner
Predicting every band from bit steps measured at band 0 put the overlap 10 to 40 % off at ss.
The switched-off MIM plates float and keep a memory of large code changes for hundreds of ns.
Fix: the DCO bench simulates every carry of bit 4 and above inside 600-800 MHz directly, and
predicts only the carries of the four low bits, from steps measured next to the window's middle
with the reference code before and after each one.

## Keepers on the floating plates
A weak pfet keeper on each switched-off plate removed the drift, but a keeper fast enough to
settle within a band step loaded the off state and opened gaps of several fine ranges at ss.
The keepers were taken out; the floating plates stay, with their slow settling written down in
the DCO note.
