"""The charge and width bounds of the diff, from the spread of the CI sample over ngspice option variants.

Every variant characterises the sample at tt with the same search, grid and table as a
release. The spread of a state is the largest less the least value over all variants, of
Qcrit and of the width at each grid charge that the diff compares. Each bound is the least
positive multiple of its step that is at least twice the largest spread.
"""

import itertools
import json
import math
import os
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from . import baseline, characterise, files
from .errors import UsageError
from .strike import Options

CORNER = "tt"
CHARGE_STEP_FC = 0.05
WIDTH_STEP_PS = 0.1
MARGIN = 2.0
BOUNDS_FILE = "baselines/hd/bounds.toml"

VARIANTS = tuple(Options(method, reltol, abstol, step)
                 for method, reltol, abstol, step in itertools.product(("trap", "gear"), (1e-3, 1e-4), (1e-12, 1e-13), (0.1, 0.05)))


def rule(spread, step):
    """The least positive multiple of step that is at least MARGIN times spread."""
    if not (math.isfinite(spread) and spread >= 0):
        raise ValueError(f"a spread must be a finite number at least 0, not {spread}")
    if not step > 0:
        raise ValueError(f"a step must be positive, not {step}")
    # a product that lands on a multiple must stay on it, whatever the float rounding
    count = math.ceil(round(MARGIN * spread / step, 9))
    return round(max(count, 1) * step, 9)


def run_variants(kit, project, out, workers=None, variants=VARIANTS, progress=None):
    """Characterise the kit's sample at tt under each variant; returns {label: results} and the failures.

    All variants share one pool of workers, one ngspice thread each.
    """
    progress = progress or (lambda line: print(line, file=sys.stderr, flush=True))
    workers = workers or len(os.sched_getaffinity(0))
    out = Path(out)
    found, failed = {}, []
    with ProcessPoolExecutor(max_workers=workers) as pool, ThreadPoolExecutor(max_workers=len(variants)) as threads:
        def one(options):
            label = options.label()
            return label, characterise.run_all(kit.name, list(kit.sample), [CORNER], project, out / "runs" / label, workers,
                                               lambda line: progress(f"{label} {line}"), pool, options)

        for label, (results, failures) in threads.map(one, variants):
            found[label] = results
            failed += [(label, *failure) for failure in failures]
    return found, failed


def run(kit, project, root, workers=None, variants=VARIANTS):
    """Run every variant and keep, per variant, its results and its baselines under root/LABEL; returns the failures."""
    root = Path(root)
    started = time.perf_counter()
    found, failed = run_variants(kit, project, root, workers, variants)
    if failed:
        return failed
    strikes = job_seconds = 0
    for label, results in found.items():
        for result in results:
            characterise.save(result, root / label / "results")
            files.write(root / label / f"{result['cell']}.txt", baseline.render(result["cell"], [result]))
            strikes += result["counters"]["strikes"]
            job_seconds += result["counters"]["job_seconds"]
    record = {"commit": characterise.commit(project), "variants": [options.label() for options in variants],
              "cells": list(kit.sample), "corner": CORNER, "workers": workers or len(os.sched_getaffinity(0)),
              "seconds": time.perf_counter() - started, "job_seconds": job_seconds, "strikes": strikes}
    files.write(root / "run.json", json.dumps(record, indent=1))
    return []
