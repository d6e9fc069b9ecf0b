# Design failures

Each failure met while designing Gull-Tail, with its cause and its fix. Figures come from
ngspice runs on the schematic (kit models of sky130A, libs.tech/combined) unless a line says otherwise.

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 1 | all | Copies given as `mult=4` drew the current of one device (an OTA tail of 1 uA, not 4 uA). | In the kit's device subcircuits, `mult` only scales the mismatch sigma; the instance multiplier is ngspice's `m`. | Every multiple device is written `m=N mult=N`: `m` multiplies, `mult` keeps the mismatch of one large device. |
| 2 | gt_ota | First operating point with OA and INN at VDD, o1 at 0 V. | Inputs swapped: with an NMOS mirror load, the gate on the mirror's output side (o1) is the non-inverting input of the two-stage OTA; INN sat there, so the follower had positive feedback. | INN on the diode side (XM1, d1), INP on the o1 side (XM2). |
| 3 | gt_buf | VREF at 0 V in the first run of bias, divider and follower. | The same swap, in a single stage: the output-side gate of a five-transistor OTA is its inverting input. | fb on the output side (XM2), inp (MID) on the diode side (XM1). |
| 4 | gt_ota | Tail mirror left with 0.16 V across it, at the edge of saturation (Vdsat 0.158 V). | pfet_01v8 units of w=1 l=4 at 0.25 uA are in strong inversion with Vsg ~ 1.2 to 1.3 V: Vdsat ~ 0.16 V, close to the 0.2 V that the cascode bias leaves. | Units of w=8 l=2 (moderate inversion, Vdsat ~ 0.1 V), and R_C raised from 200 to 250 kOhm so the mirror devices keep ~0.2 V after the cascode's body effect. |
| 5 | gt_ota | A first pair of pfet_01v8_lvt 10/10 needed Vsg = 0.77 V (tt) and 0.88 V (ss_cold) at 2 uA: with VREF 0.63 V its source would sit at 1.5 V of a 1.62 V supply, no room for a cascoded tail. | The lvt device's threshold rises steeply with channel length in this kit (100/1: 0.38 V; 50/2: 0.47 V; 25/4: 0.56 V at tt). | Pair of 4 x (25/1) a side: 100 um^2 kept for flicker, Vsg 0.51 V at ss_cold, 0.47 V left for the tail. |
