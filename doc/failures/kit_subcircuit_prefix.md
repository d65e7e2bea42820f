# Kit passives need an x prefix

We first wrote the ramp wire load in circuit/integrator.spice as `cramp ramp vss cparasitic c=20f`.
ngspice read it as a plain capacitor with a model named cparasitic and stopped with
"unknown parameter (cparasitic): c".

- Cause: cparasitic, cap_cmim and rppd are subcircuits in the kit, not primitives.
- Fix: instantiate them as subcircuits (`xcramp ramp vss cparasitic c=20f`).
- Check: the integrator_leakage bench ran at tt right after the change.
