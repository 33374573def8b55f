# Bring-up library without its C objects

What failed: a d_cosim library built by vlnggen from the bring-up wrapper and the C routine failed to load with "undefined symbol: bringup_bus". Given the C sources, the build itself stopped at Verilator's executable link with an undefined reference to the mangled name of the DPI function, and vlnggen still exited with status 0.

Cause: Verilator compiles every source on its command line with the C++ compiler, so C files without extern "C" get C++ names that the DPI wrapper does not call. Given compiled objects instead, Verilator links them into its own executable, but vlnggen then links the shared library from its fixed list (the shim, verilated.o, verilated_threads.o and Vlng__ALL.a), which leaves them and verilated_dpi.o out. ngspice's d_cosim treats a library that does not load as a warning and runs with every output at zero.

Fix: the routine is compiled by cc as C11 (-fpic), the objects are passed to vlnggen so that its executable links, and the library is linked again with g++ --shared from vlnggen's objects, the routine's objects and verilated_dpi.o, with -Wl,--no-undefined so that a missing symbol fails the build. The Makefile's rule for build/cosim/loiva_cosim_bringup.so (make cosim) builds the library this way, benches/bringup.py loads that library, and a run that prints no done line from the routine fails the bench.
