# Planted case for machine_no_wall_limits: a subprocess limit in seconds must be found.
import subprocess
subprocess.run(["ngspice", "-b", "bench.spice"], timeout=600)
