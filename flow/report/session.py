"""One interactive ngspice (`ngspice -p`) driven through pipes: the report's benches load their
circuits into it and run batches of commands, each batch read back before the next is written.

The whole conversation is kept: FOLDER/session.cmd (the commands, replayable with
`ngspice -p < session.cmd` from FOLDER) and FOLDER/session.log (what ngspice answered).
One thread (FOLDER/.spiceinit); the hang guard (flow/machine/hang_guard.py) is the only
wall-clock limit, and hitting it is a machine fault.
"""
import os
import re
import subprocess
import sys
import threading

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "machine"))
import hang_guard  # noqa: E402
from ngspice_threads import one_thread  # noqa: E402

VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")
# ngspice's own complaints. A measurement that finds no crossing is not one of them: the
# caller judges a missing value (a flop that did not switch).
FATAL = re.compile(r"\b(error|fatal|aborted|timestep too small|singular matrix|"
                   r"no such vector|unknown subckt|could not find)\b", re.I)


class SessionError(Exception):
    pass


class Session:
    def __init__(self, folder, stage):
        self.folder, self.stage, self.batches = folder, stage, 0
        os.makedirs(folder, exist_ok=True)
        one_thread(folder)
        self.cmd = open(os.path.join(folder, "session.cmd"), "w")
        self.log = open(os.path.join(folder, "session.log"), "w")
        try:
            self.p = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                      env=dict(os.environ, OMP_NUM_THREADS="1"), bufsize=1)
        except OSError as e:
            raise SessionError(f"ngspice: cannot start ({e})")
        self.timed_out = False
        self.guard = threading.Timer(hang_guard.guard_s(), self._kill)
        self.guard.daemon = True
        self.guard.start()

    def _kill(self):
        self.timed_out = True
        self.p.kill()

    def run(self, commands, what):
        """Run the commands; returns (values {name: float} of `name = value` lines, text).
        SessionError names `what` when ngspice complains or dies."""
        self.batches += 1
        mark = f"sh_report_batch_{self.batches}_done"
        text = commands.rstrip("\n") + f"\necho {mark}\n"
        self.cmd.write(text)
        self.cmd.flush()
        # ngspice answers while it reads: a writer thread keeps both pipes moving.
        w = threading.Thread(target=self._write, args=(text,), daemon=True)
        w.start()
        out, vals, done = [], {}, False
        for ln in self.p.stdout:
            self.log.write(ln)
            if ln.strip() == mark:
                done = True
                break
            out.append(ln)
            m = VALUE.match(ln)
            if m:
                vals[m.group(1).lower()] = float(m.group(2))
        w.join()
        self.log.flush()
        if self.timed_out:
            raise hang_guard.fault(self.stage)
        if not done:
            raise SessionError(f"{self.folder}/session.log: ngspice ended during {what}")
        for ln in out:
            low = ln.lower()
            if FATAL.search(ln) and "measure" not in low and not low.lstrip().startswith(("meas", "echo")):
                raise SessionError(f"{self.folder}/session.log: ngspice during {what}: {ln.strip()}")
        return vals, "".join(out)

    def _write(self, text):
        try:
            self.p.stdin.write(text)
            self.p.stdin.flush()
        except (BrokenPipeError, OSError):
            pass  # the reader reports the ended session

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
            self.p.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.p.wait()  # the hang guard, still armed, stops an ngspice that does not quit
        self.guard.cancel()
        if self.timed_out:
            raise hang_guard.fault(self.stage)
        self.cmd.close()
        self.log.close()
