cd /work/main/build/signoff/elbow_rail.sim.probe/spec/probe/tt && stdbuf -oL ngspice -b /work/main/build/signoff/elbow_rail.sim.probe/spec/probe/tt/run.sp
