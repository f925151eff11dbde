import subprocess

from measure import MeasureError


def simulate(sources, top, folder, plusargs=()):
    """Compile the sources with Icarus, run top and return what it printed.

    A tool that is missing or exits non-zero raises; the log stays in folder.
    """
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    steps = (["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), *map(str, sources)],
             ["vvp", "-n", str(image), *plusargs])
    output = []
    for command in steps:
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
        output.append(done.stdout + done.stderr)
        log.write_text("".join(output))
        if done.returncode:
            raise MeasureError(f"{command[0]} exited with {done.returncode}:\n{output[-1][-2000:]}")
    return output[-1]
