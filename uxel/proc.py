"""Run an external tool with its output kept in a log file; failures become FlowError."""
import subprocess
from pathlib import Path

from uxel.tech import FlowError, kit_env


def run(cell, cmd, cwd, log, timeout=600, env=None, check=True, what=None):
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    log = Path(log)
    try:
        with open(log, "w") as fh:
            r = subprocess.run([str(c) for c in cmd], cwd=cwd, stdout=fh, stderr=subprocess.STDOUT,
                               env=env or kit_env(), timeout=timeout)
    except FileNotFoundError:
        raise FlowError(cell, cmd[0], "tool not found") from None
    except subprocess.TimeoutExpired:
        raise FlowError(cell, log, f"{what or cmd[0]} timed out after {timeout} s") from None
    if check and r.returncode != 0:
        tail = [ln for ln in log.read_text(errors="replace").splitlines() if ln.strip()][-1:] or [""]
        raise FlowError(cell, log, f"{what or Path(str(cmd[0])).name} failed (exit {r.returncode}): {tail[0][:200]}")
    return r.returncode
