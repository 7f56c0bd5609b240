# Crossings of the specification's ranges

The crossings configuration (crossings/crossings.toml) runs each block's shortest bench and the calibration at four corners outside the five of the limits file: slow and cold at 1.08 V with typical passives (ss_1p08V_m20C_typ), fast and hot at 1.08 V (ff_1p08V_85C), slow transistors with best-case resistors and capacitors (ss_bcs_1p08V_m20C), and fast transistors with worst-case ones (ff_wcs_1p32V_85C). It is run once, outside CI, by `make crossings`.

On the final design (third-cut cell, segmented DAC, extracted core) `make crossings` was started on 2026-12-24 and stopped before it finished, so no figure of it stands here and the item is on signoff/pending.

The last figures at the crossings come from `signoff sim crossings/crossings.toml ac --corner CORNER --schematic --samples 0` on 2026-12-24, with the segmented DAC and the second-cut cell on the schematic:

| Corner | Trimmed code | Image rejection | Gain |
|---|---|---|---|
| ss_1p08V_m20C_typ | 76 | 36.8 dB | 8.61 dB |
| ff_1p08V_85C | 54 | 30.6 dB | 5.76 dB |
| ss_bcs_1p08V_m20C | 44 | not recorded | not recorded |
| ff_wcs_1p32V_85C | 63 | not recorded | not recorded |

Every code lay within 8 to 119, so the DAC span covered the crossings on that design. On the final design, gain and noise fail at ff_1p08V_85C.
