"""Simulator slots shared by every bench process of one sign-off run, as locks on files in one folder."""

import fcntl
import itertools
import os
import threading
import time
from pathlib import Path

from . import MeasureError

# priorities: the closed-loop runs and every run on their path first
FIRST = 0
LATER = 1

POLL_S = 0.1

_tickets = itertools.count()
_tickets_lock = threading.Lock()


class Slot:
    """A held slot; the lock lives as long as its descriptor is open in this process or a child."""

    def __init__(self, descriptor, index):
        self.descriptor = descriptor
        self.index = index

    def release(self):
        if self.descriptor is not None:
            os.close(self.descriptor)
            self.descriptor = None

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.release()


class Slots:
    """COUNT slots in FOLDER. A waiter takes a free slot only when no living waiter of a lower
    priority number, or of the same one and an earlier arrival, is queued before it."""

    def __init__(self, folder, count):
        folder = Path(folder)
        if not folder.is_dir():
            raise MeasureError(f"slot folder {folder} does not exist")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise MeasureError(f"slot count {count!r} is not a positive whole number")
        self.folder = folder
        self.count = count

    def take(self, priority=LATER, poll_s=POLL_S):
        """Wait for a slot and return it as a Slot."""
        if priority not in (FIRST, LATER):
            raise MeasureError(f"slot priority {priority!r} is neither {FIRST} nor {LATER}")
        name, descriptor = self._queue(priority)
        try:
            while True:
                if self._first(name):
                    slot = self._grab()
                    if slot is not None:
                        return slot
                time.sleep(poll_s)
        finally:
            os.close(descriptor)
            try:
                (self.folder / name).unlink()
            except FileNotFoundError:
                pass

    def _queue(self, priority):
        # the ticket is locked before it gets its queue name, so no waiter takes it for a dead one
        with _tickets_lock:
            number = next(_tickets)
        draft = self.folder / ("draft_%d_%d" % (os.getpid(), number))
        try:
            descriptor = os.open(draft, os.O_RDWR | os.O_CREAT | os.O_EXCL, 0o644)
        except FileNotFoundError:
            raise MeasureError(f"slot folder {self.folder} was removed") from None
        fcntl.flock(descriptor, fcntl.LOCK_EX)
        name = "wait_%d_%020d_%d_%d" % (priority, time.time_ns(), os.getpid(), number)
        os.rename(draft, self.folder / name)
        return name, descriptor

    def _first(self, name):
        """Whether ticket NAME leads the queue; tickets of waiters that died are removed."""
        for other in sorted(self._waiting(), key=_order):
            if other == name:
                return True
            if self._alive(other):
                return False
        raise MeasureError(f"slot ticket {name} vanished from {self.folder}")

    def _waiting(self):
        try:
            return [entry for entry in os.listdir(self.folder) if entry.startswith("wait_")]
        except FileNotFoundError:
            raise MeasureError(f"slot folder {self.folder} was removed") from None

    def _alive(self, name):
        path = self.folder / name
        try:
            descriptor = os.open(path, os.O_RDONLY)
        except FileNotFoundError:
            return False
        try:
            fcntl.flock(descriptor, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        finally:
            os.close(descriptor)
        try:
            path.unlink()
        except FileNotFoundError:
            pass
        return False

    def _grab(self):
        for index in range(self.count):
            descriptor = os.open(self.folder / ("slot_%d" % index), os.O_RDWR | os.O_CREAT, 0o644)
            try:
                fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(descriptor)
                continue
            return Slot(descriptor, index)
        return None


def _order(name):
    _, priority, stamp, pid, number = name.split("_")
    return int(priority), int(stamp), int(pid), int(number)


def cores():
    """The cores that this process may use."""
    return len(os.sched_getaffinity(0))
