"""Output folders, all-or-nothing writes and the worker pool of the tool's runs."""
import multiprocessing
import os
import signal
import tempfile
import threading
from concurrent.futures import ProcessPoolExecutor, as_completed
from contextlib import contextmanager
from pathlib import Path


class OutError(Exception):
    """An output the run could not write; its text is the line to print."""


def check_out_folder(folder):
    """Refuse, before any work, a folder that names a file, lies under one or can't be
    written."""
    folder = Path(folder)
    nearest = folder
    while not os.path.lexists(nearest):
        nearest = nearest.parent
    if not nearest.is_dir():
        where = "is" if nearest == folder else f"lies under {nearest}, which is"
        raise OutError(f"--out {folder} {where} a file, not a folder")
    # a trial file, since the mode bits say nothing for root or a read-only mount
    try:
        handle, trial = tempfile.mkstemp(prefix=".weave-ladder-", dir=nearest)
    except OSError as err:
        raise OutError(f"--out {folder}: {nearest} can't be written ({err.strerror})") from None
    os.close(handle)
    os.unlink(trial)


def check_out_file(path):
    """check_out_folder for a single output file: its folder, and the path not a folder."""
    path = Path(path)
    if path.is_dir():
        raise OutError(f"--out {path} is a folder, not a file")
    check_out_folder(path.parent)


@contextmanager
def _interrupt_held():
    """Hold Ctrl-C for the block and deliver it after."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    caught = []
    previous = signal.signal(signal.SIGINT, lambda number, frame: caught.append(number))
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)
    if caught:
        signal.raise_signal(signal.SIGINT)


def write_all(files):
    """Write {path: text or bytes}, all or none.

    Every file is written to a temporary name in its own folder first and renamed into place
    only when all are written; the caller builds the whole dict before."""
    done = []
    try:
        for path, data in files.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            mode = "wb" if isinstance(data, bytes) else "w"
            handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
            with os.fdopen(handle, mode) as stream:
                stream.write(data)
            os.chmod(temporary, 0o644)
            done.append((temporary, path))
        # Ctrl-C is held during the renames, so that a set of files is never half replaced
        with _interrupt_held():
            for temporary, path in done:
                os.replace(temporary, path)
    finally:
        for temporary, _ in done:
            if os.path.exists(temporary):
                os.unlink(temporary)


def run_jobs(function, jobs, workers, progress=None):
    """function(job) of every job on `workers` processes; the results in the order of jobs.

    progress(count, job) is called as each job ends. A failed job or Ctrl-C drops the jobs not
    started and stops the running ones, ngspice included, before the error goes on."""
    jobs = list(jobs)
    # Each worker leads a process group of its own, so that its ngspice can be stopped with it
    # and a Ctrl-C at the terminal reaches this process alone.
    pool = ProcessPoolExecutor(max_workers=max(1, min(workers, len(jobs))),
                               initializer=os.setpgrp)
    try:
        futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        results = [None] * len(jobs)
        for count, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            results[index] = future.result()
            if progress:
                progress(count, jobs[index])
        return results
    except BaseException:
        _stop(pool)
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def _stop(pool):
    """Drop the pool's pending jobs and end its workers with their ngspice runs."""
    pool.shutdown(wait=False, cancel_futures=True)
    # the tool runs one pool at a time, so the children are this pool's workers
    for worker in multiprocessing.active_children():
        try:
            os.killpg(worker.pid, signal.SIGTERM)
        except ProcessLookupError:
            try:
                os.kill(worker.pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
