import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed


class JobError(RuntimeError):
    pass


def worker_count(requested=None):
    if requested is not None:
        if requested < 1:
            raise JobError("--jobs must be at least 1")
        return requested
    return len(os.sched_getaffinity(0))


def run_jobs(function, jobs, workers, label=lambda job: str(job), stream=sys.stderr):
    """Run function(job) for every job, one process each, and return the results in job order.

    Every job runs to its end; failures are gathered and raised together afterwards,
    so one failed table does not hide the state of the others.
    """
    results = [None] * len(jobs)
    failures = []
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=min(workers, max(len(jobs), 1))) as executor:
        futures = {executor.submit(function, job): index for index, job in enumerate(jobs)}
        for done, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            elapsed = time.monotonic() - started
            try:
                results[index] = future.result()
                print(f"[{done}/{len(jobs)} {elapsed:6.0f} s] {label(jobs[index])}: done", file=stream, flush=True)
            except Exception as error:
                failures.append(f"{label(jobs[index])}: {error}")
                print(f"[{done}/{len(jobs)} {elapsed:6.0f} s] {label(jobs[index])}: FAILED {error}",
                      file=stream, flush=True)
    if failures:
        raise JobError("\n".join(failures))
    return results
