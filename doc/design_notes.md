# Design notes

Each entry is a failure we met while designing, with its cause and the fix. Figures come from `signoff sim` runs of the named bench at the named corner, on the schematic.

## Gyrator cell common mode stuck near 0.98 V

The first gm_cell had fixed PMOS loads sized for 7/8 of the tail current and a small CMFB trim device. At typical the outputs sat at 0.98 V against a 0.69 V reference, with the CMFB pair fully steered. The tails delivered less than their 1:4 ratio because their drains sit at 0.19 V while the mirror diode sits near 0.5 V, so the fixed loads alone supplied more than the tails sank. We cut the fixed loads to about 2/3 of the tail and made the trim devices four times wider, which brings the outputs to within 50 mV of the reference at tt, ss_1p08V_m20C and ff_1p32V_85C.

## Reference ladder out of headroom at 1.08 V

The cascode and common-mode reference ladder was first fed directly by the 10 uA from the bias block. Its top sat at 0.94 V at typical and would leave about 0.1 V for the bias block's PMOS at 1.08 V and -20 C. The cells now turn the bias current round with an NMOS and PMOS mirror of their own, so the PMOS feeding the ladder can work up to about 0.15 V below the supply.

## Loaded Q too low and rising with the code

With the DAC's negative-conductance output mirrored straight into the cross-coupled pair, the `q` bench at typical gave Q from 28 at code 0 to 37.7 at code 127. The gyrator alone had shown Q near 48, and the loss that C3 couples in from node X (R_X) pulled it down. The rise with code follows gm itself, because the node losses stay almost constant while gm grows by 50% over the range. The pair's tail is now a fixed current from the cell's own bias less 0.135 of the DAC's `ineg` output, so the negative conductance falls slightly as gm rises. Q at codes 0, 63 and 126 is then 45.4, 46.3 and 45.9 at tt, 45.5, 45.3 and 44.1 at ss_1p08V_m20C, and 37.2 and 39.3 at codes 0 and 63 at ff_1p32V_85C.

## Trim search in .ac stopped after one bisection

The first `ac` bench ended its search at code 47, the first leading coarse trial, with 15.6 dB of rejection. The control vectors of the bisection were first made after an analysis, so they belonged to that analysis's plot and were gone once the next `ac` made a new one. Every vector of the search is now made before the first analysis, and the search then ends at the code with the best rejection.
