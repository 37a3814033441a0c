"""The worker pool that every ngspice run of the build and of the tests shares."""

import math
import os
from concurrent.futures import ThreadPoolExecutor

# Jobs are cut to about this share of one worker's part of the stage, so the
# pool can even out the ends of its workers.
PARTS_PER_WORKER = 2


def workers():
    """One worker per core that this process may use."""
    return len(os.sched_getaffinity(0))


def devices(path):
    """Transistors in an extracted netlist, the measure of what one time point costs."""
    return sum(1 for line in open(path) if line[:1] in "XxMm")


def cut(items, cost, total, count):
    """Items in consecutive groups, each at most about total / (count * PARTS_PER_WORKER) in cost.

    A single worker takes them all in one group, since more would only add process starts.
    """
    if not items:
        return []
    if count <= 1:
        return [list(items)]
    share = total / (max(1, count) * PARTS_PER_WORKER)
    whole = sum(cost(item) for item in items)
    groups = max(1, min(len(items), math.ceil(whole / share - 1e-9))) if share > 0 else 1
    size = math.ceil(len(items) / groups)
    return [items[start:start + size] for start in range(0, len(items), size)]


def run_all(tasks, count=None):
    """Run (cost, function) tasks, costliest first, and return their results in the given order.

    Every task runs even when another fails; the first failure is raised afterwards.
    """
    order = sorted(range(len(tasks)), key=lambda index: -tasks[index][0])
    results = [None] * len(tasks)
    failure = None
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = {index: pool.submit(tasks[index][1]) for index in order}
        for index in order:
            try:
                results[index] = futures[index].result()
            except Exception as error:
                failure = failure or error
    if failure:
        raise failure
    return results
