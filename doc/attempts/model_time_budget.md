# Model step wall time

## Cause

The model's strobe delay per code must carry the slice's own clock load, rx_slicer_bank and
rx_demux on ckr and ckf, so that the extracted bank's load reaches training once the bank is
drawn. The 64-code sweep runs as two transients at once on the real ODT. With the bank and
rx_demux in those transients a 30 ns stretch of the sweep took 233 s against 59 s with the lumped
85 fF (tt, scratch decks at a load average of 8 to 9). rx_demux alone took 151 s and the bank
alone 93 s, and the model bench at tt passed its 20-minute limit with its first half still running
(signoff sim at commit 4a807ed).

## Attempt 1: lumped sweep with the real load measured at three codes

The sweep keeps the lumped load, and a short deck on the drive side measures the extra delay of the
real load at codes 0, 32 and 63 with a second rx_strobe on the same pads; the difference is added
to every code by linear interpolation. It was 10.1, 10.3 and 10.6 ps at tt and 11.4, 11.7 and
12.0 ps at ss_hot. KLU on the strobe decks saved about a tenth and moved no edge by 0.01 ps. The
deck takes 124 to 138 s. In single-corner runs at a load average of 8 to 9 the block simulations
took 848 s at tt (commit dcb42a8) and 992 s at ss_hot (commit d49d92f), and the lane's model step
13.6 minutes at tt (commit fa78ad1), against the plan's 10 minutes. The halves of the lumped sweep
alone took 417 to 530 s there. Kept; the model step misses the plan's 10 minutes on this machine
load.
