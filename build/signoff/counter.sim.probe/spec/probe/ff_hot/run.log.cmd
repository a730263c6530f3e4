cd /work/main/build/signoff/counter.sim.probe/spec/probe/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/counter.sim.probe/spec/probe/ff_hot/run.sp
