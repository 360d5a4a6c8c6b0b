cd /work/main/build/signoff/golden_column.sim.vt/spec/vt/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/golden_column.sim.vt/spec/vt/ff_hot/run.sp
