"""What a bench run cost: its wall time and the CPU seconds of the bench and of every simulator
or compiler run it waited for."""
import resource
import time


def cpu_seconds():
    """User plus system CPU seconds of this process and of its children that have ended."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def cost_line(started_monotonic):
    """The bench's closing cost line: wall seconds since STARTED_MONOTONIC and CPU seconds."""
    wall = time.monotonic() - started_monotonic
    return f"# wall time {wall:.0f} s, cpu {cpu_seconds():.0f} s"
