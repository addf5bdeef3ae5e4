# Charge injection and leakage of the clamp switches

The plan gives clamp_switch a budget of 1 mV of injection on D and 0.5 nA of leakage per node at ff, 125 C, which no bench measured. Two block benches now do.

`benches/blocks/core_switch_inject.sp` runs the core (coupling_cap, clamp_switch, clamp_ota, clamp_cmfb) on bias_gen, loaded by the ADC inputs (2 pF each) and the chroma filter, with CVBS held at the sync tip and KEY from kit inverters, and compares OUTP and OUTN 50 ns before the key opens with their values 1.5 us after. Copies with the corner header changed ran at ss_cold and ff_hot.

| Corner | On D (mV) | On the common mode (mV) | OUTP (mV) | OUTN (mV) |
|---|---|---|---|---|
| tt | 0.0008 | 0.0014 | 0.0018 | 0.0010 |
| ss_cold | 0.0003 | -0.0009 | -0.0007 | -0.0010 |
| ff_hot | -0.0029 | 0.0066 | 0.0051 | 0.0080 |

The half-size dummies take back nearly all of the channel charge. The edge itself moves OUTP by about ±0.5 mV for 3 ns at tt, which has gone by the time the back porch is read.

`benches/blocks/core_switch_leak.sp` holds the key open at ff, 3.6 V, 125 C, holds OAP at 0.85 V and OAN at 1.35 V (the OTA holds its outputs at VTP and VTN while the key is open) and sweeps each held node from 0.3 to 2.4 V: 0.057 nA at most on each node, at 2.4 V. A first version swept the nodes against OTA outputs at 0.3 and 2.2 V and from −0.45 V, and read 14 to 16 uA at −0.45 V, where an NMOS drain junction is forward biased, and 1.47 nA at 0 V with 2.2 V across the open switch. Neither is a hold: the OTA never leaves its outputs there with the key open, and a node below 0.3 V is an undershoot that the detector keys away within a microsecond. Near 0 V the leakage is 0.76 nA on OUTP and 1.02 nA on OUTN against the OTA's own levels, which would droop D by about 3.6 mV over a 64 us line on the 18 pF of a node if it lasted.

The locked row droop, 0.77 mV over 60 us at ff_hot in `signoff run signoff/sync_clamp.toml` on commit 3c1c87f with the core extracted, was first read as a bound of about 0.23 nA on the whole leakage of the held nodes. Most of that figure is the chroma filter settling after the white edge (measure-droop-filter-settling.md); the model bench's hold deck gives about 70 pA into each node at ff_hot.
