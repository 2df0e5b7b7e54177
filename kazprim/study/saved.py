import argparse
import shutil
import json
from pathlib import Path


def save(run, path):
    Path(path).write_text(json.dumps(run, indent=1) + "\n")
    return path


def load(path, keys, error):
    """The run saved at path, which must hold every key; error is the study's own exception."""
    try:
        run = json.loads(Path(path).read_text())
    except (OSError, ValueError) as failure:
        raise error(f"unreadable run {path}: {failure}") from failure
    if not isinstance(run, dict):
        raise error(f"run {path} holds no record of a run")
    missing = [key for key in keys if key not in run]
    if missing:
        raise error(f"run {path} has no {', '.join(missing)}")
    return run


def options(prog, run, workers, arguments):
    """The command line of a study that saves one run and renders its report from it."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("report")
    parser.add_argument("--workers", type=int, default=workers, help="ngspice runs at once")
    parser.add_argument("--run", default=str(run), help="the saved run that the report holds")
    parser.add_argument("--render", action="store_true", help="write the report and its plots from the saved run")
    found = parser.parse_args(arguments)
    if found.workers < 1:
        parser.error("--workers must be at least 1")
    return found


def produce(options, folder, study, save_run):
    """Run the study in a fresh folder and save its run, unless the command only renders."""
    if options.render:
        return
    from .offset_budget import Runner

    shutil.rmtree(folder, ignore_errors=True)
    run = study(Runner(folder, options.workers), log=lambda text: print(text, flush=True))
    print(f"saved {save_run(run, options.run)}")
