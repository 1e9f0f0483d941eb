# loadreg at tt, VIN 1.1 V: VOUT collapsed to 0.35 V at the 1 mA level

**Seen.** `signoff sim signoff/elbow_rail.toml loadreg --corner tt` with the first controller
(commit a932e0d), schematic: at VIN 1.1 V the 1 mA level (8 to 10.5 us) fell to 0.35 V and the code
climbed by one LSB a period; worst level error 481 mV. At VIN 1.3 V the worst level was 170 mV (the
100 uA level after 500 uA: VOUT stayed high after the release).

**Cause.** DROOP started the upward jump only from the track mode; when the 1 mA step came while the
controller was in another mode (after the 250 uA level's search), DROOP was ignored and only track's
1 LSB a period answered. After a release, no fast downward path existed, so VOUT came back only as the
load drained the 1 nF.

**Fix.** The controller's second and third rounds (doc/controller.md): a droop answered in every mode,
a release search that cuts the code within a few periods, and the loop model fitted to the block
benches at each corner and supply, so that these cases are found on the model first.
