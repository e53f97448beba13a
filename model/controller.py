"""Controller rules, as a model"""

from collections import deque

from .acquisition import Controls
from .parameters import BANDS

WINDOW = 32
WAIT = 8
READ_DELAY = 4
LOCK_CYCLES = 32
LOCK_TIMEOUT = 256
LOSS_FLAGS = 4
LOSS_SPAN = 8
START_BAND = 8


class LockDetector:
    """Lock and loss of lock from each period's pflag and divided edges.

    Count windows of W reference cycles run back to back from the release,
    and each count is read READ_DELAY cycles after its window closes. Lock
    is asserted after LOCK_CYCLES periods in a row with pflag low once the
    last count read lies within one of W. Lock is lost after LOSS_FLAGS
    periods with pflag high within LOSS_SPAN, or a count two or more away
    from W.
    """

    def __init__(self):
        self.cycles = 0
        self.clean = 0
        self.flags = deque(maxlen=LOSS_SPAN)
        self.window_edges = 0
        self.reads = deque()
        self.last_count = None
        self.locked = False
        self.lost = False

    def step(self, cycle):
        """Take one finished period; return True while locked."""
        self.cycles += 1
        self.clean = 0 if cycle.pflag else self.clean + 1
        self.flags.append(cycle.pflag)
        self.window_edges += len(cycle.divided_edges)
        if self.cycles % WINDOW == 0:
            self.reads.append((self.cycles + READ_DELAY, self.window_edges))
            self.window_edges = 0
        fresh = None
        while self.reads and self.reads[0][0] <= self.cycles:
            fresh = self.reads.popleft()[1]
            self.last_count = fresh
        if self.locked:
            if sum(self.flags) >= LOSS_FLAGS or (fresh is not None and abs(fresh - WINDOW) >= 2):
                self.locked = False
                self.lost = True
        elif (self.clean >= LOCK_CYCLES and self.last_count is not None
              and abs(self.last_count - WINDOW) <= 1):
            self.locked = True
        return self.locked


class Controller:
    """A Python model of the controller's rules, clocked by the reference.

    step(cycle) takes the period that has just ended and returns the
    controls for the next one. The band search presets vctrl, waits WAIT
    periods, counts divided edges over WINDOW periods and reads the count
    READ_DELAY periods later. From reset it runs four binary steps from band
    8 and then compares the last band at or below W with its faster
    neighbour; after a loss of lock it steps one band at a time from the
    band held until the count changes side, and compares the last two. It
    then asserts div_rst, drops preset a period later and releases div_rst a
    period after that. A release that does not lock within LOCK_TIMEOUT
    periods, or loses lock within them, is tried once more in the
    neighbouring band on the side of the last count error; cal_fail parks
    the controller with div_rst asserted when that try fails too, or when
    it would leave the bands. A standby request waits for a search to end.
    """

    def __init__(self, program=6, swallow=1, pump_code=1, auto_band=True):
        self.program = program
        self.swallow = swallow
        self.pump_code = pump_code
        self.auto_band = auto_band
        self.standby_request = False
        self.band = START_BAND
        self.cal_fail = False
        self.lost = False
        self.cycles = 0
        self.lock_cycle = None
        self.after_standby = False
        self._start_search(binary=True)

    # outputs

    @property
    def locked(self):
        return self.state == "track" and self.detector.locked

    def controls(self):
        common = dict(program=self.program, swallow=self.swallow, pump_code=self.pump_code)
        if self.state == "search":
            return Controls(band=self.trial, preset=True, **common)
        if self.state == "release":
            return Controls(band=self.band, preset=self.stage == 0, divider_reset=True, **common)
        if self.state == "track":
            return Controls(band=self.band, **common)
        if self.state == "standby":
            return Controls(band=self.band, standby=True, divider_reset=True, **common)

        # exit from standby and the parked state hold div_rst
        return Controls(band=self.band, divider_reset=True, **common)

    # search

    def _start_search(self, binary):
        self.state = "search"
        self.binary = binary
        self.counts = {}
        self.bit = 3
        self.found = 0
        self.trial = START_BAND if binary else self.band
        self.direction = 0
        self.stage = 0
        self.retry = False

    def _next_trial(self, count):
        """Record a trial's count and pick the next trial, or None when the search is done."""
        self.counts[self.trial] = count

        # binary steps, then the faster neighbour
        if self.binary:
            if self.bit >= 0:
                if count <= WINDOW:
                    self.found = self.trial
                self.bit -= 1
                if self.bit >= 0:
                    return self.found | (1 << self.bit)
            for band in (self.found, self.found + 1):
                if band < BANDS and band not in self.counts:
                    return band
            candidates = [band for band in (self.found, self.found + 1) if band in self.counts]
            return self._finish(candidates)

        # single steps until the count changes side
        side = (count > WINDOW) - (count < WINDOW)
        if side == 0:
            return self._finish([self.trial])
        if self.direction == 0:
            self.direction = -side
        elif side == self.direction:
            return self._finish([self.trial - self.direction, self.trial])
        following = self.trial + self.direction
        if not 0 <= following < BANDS:
            return self._finish([self.trial])
        return following

    def _finish(self, candidates):
        self.band = min(candidates, key=lambda band: (abs(self.counts[band] - WINDOW), band))
        return None

    def _release(self, retry=False):
        self.state = "release"
        self.stage = 0
        self.retry = retry

    # one reference edge

    def step(self, cycle):
        """Take the period that has just ended and return the controls for the next one."""
        self.cycles += 1
        if self.state == "search":
            self._search_step(cycle)
        elif self.state == "release":
            self.stage += 1
            if self.stage == 2:
                self.state = "track"
                self.detector = LockDetector()
                self.since_release = 0
        elif self.state == "track":
            self._track_step(cycle)
        elif self.state == "standby":
            if not self.standby_request:
                self.state = "exit"
        elif self.state == "exit":
            self.state = "track"
            self.detector = LockDetector()
            self.since_release = 0
            self.after_standby = True
        elif self.state == "park" and self.standby_request:
            self.state = "standby"
        if self.state in ("track", "park") and self.standby_request:
            self.state = "standby"
            self.detector = LockDetector()
        return self.controls()

    def _search_step(self, cycle):
        self.stage += 1
        if self.stage == 1:
            self.window_edges = 0
        if WAIT < self.stage <= WAIT + WINDOW:
            self.window_edges += len(cycle.divided_edges)
        if self.stage < WAIT + WINDOW + READ_DELAY:
            return
        following = self._next_trial(self.window_edges)
        if following is None:
            self.after_standby = False
            self._release()
        else:
            self.trial = following
            self.stage = 0

    def _track_step(self, cycle):
        self.since_release += 1
        was_locked = self.detector.locked
        locked = self.detector.step(cycle)
        if locked and not was_locked:
            self.lock_cycle = self.cycles
        if self.detector.lost:
            self.lost = True
        if self.since_release == LOCK_TIMEOUT and not locked and not self.detector.lost:
            self._failed_try()
        elif self.detector.lost and self.since_release < LOCK_TIMEOUT:
            self._failed_try()
        elif self.detector.lost and self.auto_band:
            self._start_search(binary=False)

    def _failed_try(self):
        if self.after_standby:
            self.after_standby = False
            self._start_search(binary=False)
            return
        if self.retry:
            self._park()
            return
        count = self.detector.last_count
        if count is None or count == WINDOW:
            count = self.counts.get(self.band, WINDOW)
        following = self.band - 1 if count > WINDOW else self.band + 1
        if not 0 <= following < BANDS:
            self._park()
            return
        self.band = following
        self._release(retry=True)

    def _park(self):
        self.state = "park"
        self.cal_fail = True
