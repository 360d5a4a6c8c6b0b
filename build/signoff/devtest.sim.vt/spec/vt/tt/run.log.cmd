cd /work/main/build/signoff/devtest.sim.vt/spec/vt/tt && stdbuf -oL ngspice -b /work/main/build/signoff/devtest.sim.vt/spec/vt/tt/run.sp
