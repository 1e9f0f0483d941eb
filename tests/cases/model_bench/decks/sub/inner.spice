* inner
.model m d_cosim(simulation="$ROOT/build/x.so")
