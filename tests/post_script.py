"""Running a bench's post script on a run folder"""
import os
import subprocess
import sys


def run(script, folder):
    """Run the script on the folder as signoff does, and print what it said."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env=environment)
    print(done.stdout + done.stderr)
    return done


def run_without_folder(script):
    """Run the script with no SIGNOFF_DIR."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env=environment)


def figures(done):
    """Return the 'name = value' figures of a run that succeeded."""
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}
