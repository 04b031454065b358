import contextlib
import io
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_cli(module, main, *args, process=False, number=float):
    """Run a measurement's CLI and return (result, figures).

    In-process by default for speed; process=True goes through python3 -m and its exit code.
    """
    argv = [str(arg) for arg in args]
    if process:
        result = subprocess.run([sys.executable, "-m", module, *argv],
                                cwd=ROOT, capture_output=True, text=True)
    else:
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            try:
                code = main(argv)
            except SystemExit as exit_:
                code = exit_.code
        result = subprocess.CompletedProcess(argv, code, out.getvalue(), err.getvalue())
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: number(value) for name, value in figures.items()}
