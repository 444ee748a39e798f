"""Hang guard"""

import os
import shlex
import signal
import subprocess
import threading


class HungError(Exception):
    """A run that its hang guard killed."""

    def __init__(self, command, folder, seconds):
        self.command, self.folder, self.seconds = list(command), folder, seconds
        super().__init__(f"{folder}: `{shlex.join(self.command)}` still ran after {seconds:g} s "
                         "and its hang guard killed it")


def _kill_group(pid):
    try:
        os.killpg(pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run_guarded(command, folder, log, seconds, errors=subprocess.STDOUT):
    """Exit status and user plus system seconds of a command, or HungError once it outlives the guard.

    The command runs in a session of its own, so that the guard's kill reaches every process that it
    started, a wrapper script's children among them. The run is reaped only after the guard can no
    longer fire, so that the kill never reaches a process that took over its number.
    """
    process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=errors,
                               stdin=subprocess.DEVNULL, start_new_session=True)
    lock = threading.Lock()
    ended = threading.Event()
    killed = threading.Event()

    def kill():
        with lock:
            if not ended.is_set():
                killed.set()
                _kill_group(process.pid)

    def stop_guard():
        with lock:
            ended.set()
        timer.cancel()

    timer = threading.Timer(seconds, kill)
    timer.start()
    try:
        os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
    except BaseException:
        # Kill the run when the wait is interrupted, because a run in its own session never
        # sees the terminal's Ctrl-C.
        stop_guard()
        _kill_group(process.pid)
        process.wait()
        raise
    stop_guard()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)

    # Count a run as hung only when the guard's kill ended it, not when it ended as the guard fired
    if killed.is_set() and os.WIFSIGNALED(status):
        raise HungError(command, folder, seconds)
    return process.returncode, usage.ru_utime + usage.ru_stime
