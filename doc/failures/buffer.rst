Output buffer: design failures
==============================

Duty cycle off centre by 1.3%
-----------------------------

The buffer bench at ss with 16 mismatch samples gave 49.70 to 53.50% in the clean-clone run of
.ci/run at commit f621e5a, one sample above the 53% of the specification's duty row, where the run of
commit 58e1443 had given 49.80 to 52.43%. The buffer had not changed. The bench's other blocks had
(the loop filter lost its divider), which moved the fixed-seed mismatch draws onto other devices, and
the samples' mean sat at 51.3% with a spread of 0.9%, so one draw 2.4 spreads high crossed the limit.
The output stage's pull-up went from 23 to 17 um, which delays clk_out's rising edge by about 20 ps,
and the same 16 samples give 48.29 to 52.08% (signoff sim of the buffer bench at ss).

Enable header moved the duty cycle
----------------------------------

The first enable put a PMOS header (w 4 um) in series with the self-biased inverter's PMOS only, with
a tail switch on the input pair and a hold-down on acout. The header's drop lowered the inverter's
pull-up against its pull-down, so its self-biased threshold and the duty cycle moved up: 49.49 to
52.75% over the 16 mismatch samples at ss, against 48.44 to 52.15% before and 53% allowed (signoff sim
of the buffer bench at ss, code of commit 86d82ef). A matching NMOS foot (w 2 um, four times xm1n as
the header is four times xm1p) now sits under the pull-down, and the samples read 49.28 to 51.71%
(signoff sim at commit e7d1cb0, and the clean-clone run of commit b9fca55).

Duty cycle on the quiet branch
------------------------------

With the buffer moved to the quiet branch, 3 of the 16 mismatch samples at ss read over 53% at half of
clk_out's level (49.79 to 53.35%, buffer bench at ss with the divider still clocked from clk_out). The
third stage's pmos was widened from 7 to 9 um so that s3 rises sooner, and with the divider on its
own buffer the samples read 48.61 to 52.14% (clean-clone run of .ci/run at commit 91ae7a9). At half of
vdd the same samples read about 1.5% lower, which an ADC whose clock receiver switches at half of
1.8 V would see.
