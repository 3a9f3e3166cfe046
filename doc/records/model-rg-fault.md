# The model under the Rg fault

The planted divider fault (`tests/faults/divider_rg_unit_dropped.patch`) leaves one of Rg's six units as a dummy, so the string reads 1800, 100 and 120 ohm. The model bench was run once on a copy of the project with the patch applied and the GDS rebuilt (`git apply tests/faults/divider_rg_unit_dropped.patch`, `make gds`, then `signoff sim signoff/preamp.toml model --corner tt`), every block simulated from its extraction.

| Figure | Without the fault | With the fault |
|---|---|---|
| Rg from the divider block, ohm | 99.92 | 119.91 |
| Ideal gain at tap10, 1 + Rf/(Rm + Rg + Rref) | 9.955 | 9.140 |
| Model end-point gain, gain 10 | 9.918 | 9.111 |
| Whole macro's end-point gain, gain 10 | 9.917 | 9.110 |
| Model end-point gain, gain 20 | 19.668 | 16.610 |
| Whole macro's end-point gain, gain 20 | 19.666 | 16.609 |

The model's gain follows the divider block's resistances, so it moves with the slip and still agrees with the transistors within 0.01 %. The function rows catch the fault (9.11 against the 9.8 floor); the model's agreement rows do not, by design, since both sides carry the same slip. The "without" column is the tt run of `signoff run signoff/preamp.toml` on the same netlists.
