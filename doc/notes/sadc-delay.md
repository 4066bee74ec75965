# Sub-ADC decision time at the slow corner

The first StrongARM version reset both the output nodes (XHL, XHR) and the input-pair drains (DHL, DHR) to VSS. At the slow corner (ss, 1.14 V, -40 C) it took 1.47 ns from CK to HI for 2 mV of overdrive, against 1 ns. The PMOS inputs see only about 0.5 V of VSG there, so most of the time went into charging the drain nodes from 0 V to |VTP| before the regenerative pair could act.

We removed the drain reset devices. During reset the drain nodes now discharge through the regenerative PMOS into the grounded outputs and stop near |VTP| (0.38 V at typical, equal on both sides within 1 mV), so the evaluation starts there. We also shrank the regenerative pair and the detector inverters. With 2 mV of overdrive on the second and later clock edges the delay is:

| corner | CK to HI |
|---|---|
| tt | 0.51 ns |
| slow | 1.01 ns |
| fast | 0.36 ns |
