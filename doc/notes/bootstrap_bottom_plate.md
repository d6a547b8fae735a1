# Boot capacitor bottom plate undershoot at turn-on

The first cut of pfb_bootstrap turned the bottom-plate reset off one stage before it opened the pass device. The sampler bench at tt showed the bottom plate of the boot capacitor falling to -0.49 V at turn-on, and `stress_max_v = 1.692`, on the device that pulls the pass gate down to the bottom plate (about 1.2 V on its gate and -0.49 V on its source).

## Cause

While GATE drew its charge from the boot capacitor, nothing held the bottom plate. The reset was already off, and the input device was not yet on, because its gate is GATE itself. The plate followed the top plate down until the drain junction of the reset device clamped it, and the charge that flowed through that junction was lost from the boot capacitor.

## Fix

- RESET now trails RELEASED by two inverters, so the bottom plate stays on VSS until the pass device is on.
- INPUT_START, gated by RESET_N, takes the plate over to VIN as RESET lets go and holds it there until GATE is high enough for the input device.

With both changes the plate dips by about 50 mV at ss_cold, and `stress_max_v` is 1.35 V at tt and 1.48 V at ff_hot.
