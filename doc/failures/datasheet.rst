Datasheet data: failures
========================

One overhead factor on active area did not fit both drawn blocks
----------------------------------------------------------------

The first area estimate multiplied each transistor's active area (W times L plus AD and AS) by one
overhead factor and added resistor bodies, MIM plates and kit cells at their own size. Calibrated on
the drawn blocks, the charge pump alone asked for a factor of 4.21 and cp_bias alone for 8.11, and the
factor of 5.71 that fits both together put the regulator at 389000 um2, because its 400 pF MOS
decoupling capacitor and its pass device were charged the overhead of a small guard-ringed mirror
(`python3 tools/area_estimate.py` in its first form, not committed). The estimate now grows every
transistor's diffusion rectangle and every resistor body by a halo on each side, so the overhead falls
as a device grows. One halo of 1.511 um fits cp_bias 11% high and the charge pump 16% low, and puts the
regulator at 86100 um2 (`make area` at commit 75eabac).
