cd /work/main/build/signoff/golden_column.sim.zz/spec/zz/tt && stdbuf -oL ngspice -b /work/main/build/signoff/golden_column.sim.zz/spec/zz/tt/run.sp
