"""CPU time of a bench: this process and every child process it has waited for."""
import os


def seconds():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def report():
    """Print the bench's CPU as a figure (`cpu_s = N`), read by tools/cpu_report.py after a run."""
    print(f"cpu_s = {seconds():.1f}", flush=True)
