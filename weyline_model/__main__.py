import os
import resource
import sys

from . import bench, characterise, environment, icarus, netlists, parameters, spice, stimulus, waves

USAGE = """usage: python3 -m weyline_model bench
       python3 -m weyline_model characterise OUTDIR [--step-scale FACTOR]"""

ERRORS = (environment.UsageError, netlists.NetlistError, spice.SimulationError, waves.MeasurementError,
          parameters.ParameterError, stimulus.StimulusError, icarus.ModelError, OSError, ValueError)


def log(message):
    print(message, file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise_command(arguments, environ):
    if len(arguments) not in (1, 3) or (len(arguments) == 3 and arguments[1] != "--step-scale"):
        raise environment.UsageError(USAGE)
    folder = os.path.abspath(arguments[0])
    step_scale = 1.0
    if len(arguments) == 3:
        try:
            step_scale = float(arguments[2])
        except ValueError:
            raise environment.UsageError(f"--step-scale {arguments[2]} is not a number") from None
        if not 0 < step_scale <= 1:
            raise environment.UsageError("--step-scale must lie in (0, 1]")
    setup = environment.setup_from(environ, folder)
    values, diagnostics = characterise.characterise(setup, os.path.join(folder, "blocks"), step_scale, log)
    path = parameters.write(folder, values, bench.title(setup))
    for name, value in {**values, **diagnostics}.items():
        log(f"{name}: {value:.6g} {parameters.UNITS.get(name, '')}".rstrip())
    log(f"wrote {path}")


def bench_command(arguments, environ):
    if arguments:
        raise environment.UsageError(USAGE)
    setup = environment.setup_from(environ)
    for line in bench.run(setup, log):
        print(line, flush=True)


COMMANDS = {"bench": bench_command, "characterise": characterise_command}


def main(arguments, environ):
    if not arguments or arguments[0] not in COMMANDS:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        COMMANDS[arguments[0]](arguments[1:], environ)
    except environment.UsageError as error:
        print(f"weyline_model: {error}", file=sys.stderr)
        return 2
    except ERRORS as error:
        print(f"weyline_model: error: {error}", file=sys.stderr)
        return 1
    log(f"cpu time {cpu_seconds():.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
