# Known misses

Each test below fails as written and is marked `xfail(strict=True)`, so it shows up when it starts to pass.

| Test | Case | Reason |
|---|---|---|
| tests/test_switch_bench.py::test_channel_charge_with_the_body_at_ground | The switch bench's charge on one nfet_01v8_lvt of 8/4 um with its body at ground, S and D at 0.9 V and the gate falling from 1.8 V, against half the channel charge W L Cox (Vgs - Vth) / 2 within 30%. | The bench reads 1.37 times the hand figure. With 0.9 V of source-body bias the overdrive is only 0.31 V, and the model's charge threshold lies about 0.17 V below its Vth (voffcv), which the hand figure leaves out. The same device with its body on its source reads 1.20 times the hand figure and passes. |
