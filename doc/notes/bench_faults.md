# Faults found in our own benches

- Channels deck, tone phase: the fs/4 and fs/2 tones were referred to a point 5 ns before the nominal sampling of tap 0, so every fs/4 tone was 90 degrees off and the fs/2 tone inverted. The post script checks the stimulus at every sampling instant against its own plan and stopped the run. The references now sit at the clock fall of cycle 0.
- Channels post, sampling phase: the phase of the real sampling instant was first taken from the fall of the tap 0 gate line (about 460 ps after the clock fall at tt). The fs/4 pairs showed the effective instant about 130 ps earlier, because the sample lags the input by the tracking time constant. At fs/2 that error alone was 0.2 dB of gain. The phase is now read from the two fs/4 pairs (iwaku.channels.sampling_phase).
- Noise post, output node: the output parasitic was found by subtracting a nominal 200 fF load from the reset-noise capacitance, which went negative at ff_hot, where the kit's capacitors are smaller. The total output node capacitance from the reset noise is now used as it is.
- Sampler post, stress: the worst device voltage counted the operating point, which leaves the floating top plates anywhere. It now counts from the third boosted gate on.
- Settling and start-up decks, initial charge: `.ic` on a unit's plate node had no effect under `uic`, because the kit's cap_cmim puts a 55 mOhm resistor in front of its capacitor, whose own node then started at 0 V and pulled the plate down in the first step. Without `uic` the operating point of the whole circuit failed even with every supply at zero, and the transient fallback dropped the `.ic` values. The decks now set both the plate node and the capacitor's internal node under `uic`. The drawn slice's extracted units have no names to set, so they start at 0 V on both sides.
- Settling deck, branch 3: its slice sits on the buses with its halves swapped, so the first cut stepped the wrong half and measured a 46 % residue that was only the bench.
- Stress deck, save list: the deck saves its device nodes by name, and the test buffer's new input stage (SP, SN, then DP, DN) was missing from it, so the post stopped with "device nodes not saved". Each new inner node of a whole-circuit cell must join the list; it now holds them.
- Testmode deck, record length: when TOUT was first read at 70 to 90 % of each VALID window, the record still ended at 1,201 ns, 3 ns before the last window's reading ended, and the post refused the run. The deck now runs to 1,206 ns.
- Model bench, record length: cut to one tone frame, the deck first stopped at 130 ns, while the one VALID window it reads runs from 87 to 154 ns at tt, so the post found no complete window. The deck now runs to 160 ns.
- CI, sampling configuration at the lowest priority: its DRC and its runs waited for cores while the main configuration held all eight, so the DRC took 514 s instead of 23 s and the sampler runs left a tail of 14 minutes after the main configuration was done (CI run of 381a2aa). It now runs at normal priority on four slots.
