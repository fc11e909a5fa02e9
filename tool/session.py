import subprocess


class SessionError(Exception):
    pass


def end(process):
    """Ends a process started in a session of its own, with everything it started there."""
    if process.poll() is None:
        # signoff gives ngspice a process group of its own, so the whole session is ended.
        try:
            subprocess.run(["pkill", "-KILL", "-s", str(process.pid)], check=False)
        finally:
            process.kill()
            process.wait()


def start(arguments, cwd=None):
    """Starts a command in a session of its own, with its output and errors on one pipe."""
    try:
        return subprocess.Popen(
            arguments, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True
        )
    except OSError as error:
        raise SessionError(f"{arguments[0]} did not start: {error}")


def run(arguments, timeout, cwd=None):
    """Runs a command in a session of its own, so that a time-out ends ngspice too; returns its output."""
    process = start(arguments, cwd)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SessionError(f"{' '.join(map(str, arguments))} did not finish within {timeout} s")
    finally:
        end(process)
    if process.returncode != 0:
        raise SessionError(f"{' '.join(map(str, arguments))} exited with {process.returncode}:\n{output[-3000:]}")
    return output
