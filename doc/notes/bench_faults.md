# Faults found in our own benches

- Channels deck, tone phase: the fs/4 and fs/2 tones were referred to a point 5 ns before the nominal sampling of tap 0, so every fs/4 tone was 90 degrees off and the fs/2 tone inverted. The post script checks the stimulus at every sampling instant against its own plan and stopped the run. The references now sit at the clock fall of cycle 0.
- Channels post, sampling phase: the phase of the real sampling instant was first taken from the fall of the tap 0 gate line (about 460 ps after the clock fall at tt). The fs/4 pairs showed the effective instant about 130 ps earlier, because the sample lags the input by the tracking time constant. At fs/2 that error alone was 0.2 dB of gain. The phase is now read from the two fs/4 pairs (iwaku.channels.sampling_phase).
- Noise post, output node: the output parasitic was found by subtracting a nominal 200 fF load from the reset-noise capacitance, which went negative at ff_hot, where the kit's capacitors are smaller. The total output node capacitance from the reset noise is now used as it is.
- Sampler post, stress: the worst device voltage counted the operating point, which leaves the floating top plates anywhere. It now counts from the third boosted gate on.
