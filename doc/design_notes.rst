Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench
and corner of the run that showed them, all on the schematic.

Swing bench at ss_cold read 173 mV
----------------------------------

The first swing run at ss_cold (``signoff sim signoff/burstpixelcolumn.toml swing --corner ss_cold``)
printed ``corrected_swing_mv = 173.4`` against the 250 mV limit, although the held samples on Cs and
Cr differed by 0.809 V at 1 pA and 0.426 V at 1 uA, which is about 0.36 V of swing after the chain
gain.

Two causes were found in the waveforms. The bench released en at 6.5 us, before row 1's valid window
closed, so the 1 uA reading was taken with the OTA off. The second cause was in the row table. RR
opened two cycles before valid and left ota_in floating on about 13 fF. With ota_in near 0.8 V the
PMOS halves of RR and of its dummy are off, and the half-size NMOS dummy, turning on as rr_b rises,
drew about 1.7 fC from ota_in. out dropped by 165 mV before valid rose, and the drop depends on the
reference level.

The bench now holds en to the end of the last window. RR now stays closed through the valid window and
opens at cycle 8 of the next row period, together with cl and rz, so ota_in is driven by Cr (1 pF)
whenever out is read. The same run then gave 366 mV at ss_cold, 414 mV at tt and 461 mV at ff_hot.

Row 0 read 2.5 mV off the other rows
------------------------------------

The first wake run at tt (``signoff sim signoff/burstpixelcolumn.toml wake --corner tt``) printed
``row0_error_mv`` of 2.48 mV (capacitors started at 0 V) and 2.72 mV (started at vdd) against the
2 mV budget, so the first valid sample within 2 mV of row 15 was row 1's, at 6.15 us.

The clamp output floats in power-down and had drifted to 4.43 V when the burst began. At cycle 8 of
row 0, cl closed and pulled out to vcl, which kicked the OTA output by 2.2 V through Cc. The OTA was
still slewing back when rz opened at cycle 9, and its input capacitance pulled the floating ota_in
190 mV above vrdrl. RS then shared 1.3 % of that error onto Cs. Later rows see only the step from
the previous reading to vcl, about 0.7 V, and a proportionally smaller error.

cl is now also closed during the 20-cycle wait, together with s1, s2 and rz, so out starts every
burst at vcl. The same bench then gave 0.20 mV for both starting levels and a first valid sample
4.35 us after the request.
