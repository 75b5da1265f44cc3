# static_phase_error_cold, attempt 1

The row runs the pump bench's fine rows at each corner's process with vdd at 1.14 V, vcc at
2.375 V and -40 C (figures with the cold_ prefix). Runs by hand on the schematic:

| design | tt process | ss process | ff process |
|---|---|---|---|
| first cut | 17.3 ps | 36.2 ps | not run |
| trial circuit with both amplifiers on sg13_hv devices from vcc | 21.4 ps | 37.0 ps | 13.3 ps |
| current cells (first cut with the slow delay-line NMOS resized) | 16.7 ps | 34.9 ps | 9.3 ps |

At the slow process the first cut's amplifiers already hold their nodes within 2.4 mV of vcp
over 0.35 to 0.85 V (cold_pump_hold_offset_mv and cold_pump_replica_offset_mv), because their
NMOS input pairs run in weak inversion. Amplifiers from vcc left the figure where it was.

The error comes from vcp 0.6 V, where the charge of a short single-sided pulse is 37 % short
of Icp times the offset (45.6 uA of slope from -50 to +50 ps, against 72 uA), and the
zero-offset charge is -1.75 fC. The loop-filter switch is weakest at mid-rail with 1.14 V on
its gates at -40 C, so the pump node has not settled when it opens. The trial circuit, which also
opened the switch at the start of the PFD reset, raised that slope to 75 % of Icp but moved the
zero-offset charge to -2.0 fC, and the figure stayed at 37 ps.
