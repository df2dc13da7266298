"""One thread per ngspice run.

ngspice takes its OpenMP thread count from the `num_threads` variable (2 when unset), read from
.spiceinit in its working folder; OMP_NUM_THREADS does not change it. Unset, each run burns
about 1.6x the CPU for 1.1x the speed (a flop bench on 2 cores: 4.58 against 2.78 CPU-s, 2.48
against 2.78 s), while make and ctest already run jobs side by side on every core. Every bench
calls one_thread(folder) for the folder ngspice runs in; the C++ tool writes the same file
(tool/src/char/ngspice.cpp).
"""
import os


def one_thread(folder):
    """Write FOLDER/.spiceinit so that an ngspice started there runs one thread."""
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
