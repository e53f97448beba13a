"""Controller rules, as a model"""

from dataclasses import dataclass

from .acquisition import Controls
from .parameters import BANDS, ModelError

# timing, in reference cycles, as in rtl/controller_pkg.sv
WINDOW = 32
READ_DELAY = 4
TRIAL_SETTLE = 8
PRESET_SETTLE = 8
WAKE_CYCLES = 1
SETTLE_CYCLES = 64
LOCK_TIMEOUT = 256
CLEAN_CYCLES = 32
LOSS_SPAN = 8
LOSS_HIGHS = 4
COUNT_MAX = 4 * WINDOW - 1
# phase of the count window at which the held count is read
READ = WINDOW + READ_DELAY + 1
WINDOW_PERIOD = READ + 1

# register reset values
PROGRAM_RESET = 6
SWALLOW_RESET = 1
BAND_RESET = 8
PUMP_RESET = 1
MODULUS_MIN, MODULUS_MAX = 20, 30

# status codes of the sequencer's steps, and the steps that set each control
CODES = {"idle": 0, "acquire": 2, "locked": 3, "standby": 4, "wake": 4, "failed": 5}
BUSY = ("preset_wait", "trial", "release_hold", "release_drop", "standby", "wake")
PRESET_STEPS = ("idle", "preset_wait", "trial", "release_hold", "failed")
RUNNING_STEPS = ("trial", "acquire", "locked")


def window_good(count):
    return WINDOW - 1 <= count <= WINDOW + 1


def count_error(count):
    """A window two or more away from W, as in the loss rule."""
    return not window_good(count)


class CountWindow:
    """count_window and fdiv_counter: a window of W cycles every WINDOW_PERIOD while run is set.

    The fdiv counter samples the window flag on each divided edge and counts
    on the next, and the reference side clears it asynchronously.
    """

    def __init__(self):
        self.phase = 0
        self.clear = True
        self.window = False
        self.done = False
        self.count = 0
        self.armed = False
        self.fdiv_count = 0

    def divided_edges(self, edges):
        """Count the divided edges of the period that has just ended."""
        if self.clear:
            self.armed = False
            self.fdiv_count = 0
            return
        for _ in range(edges):
            if self.armed and self.fdiv_count != COUNT_MAX:
                self.fdiv_count += 1
            self.armed = self.window

    def clock(self, run):
        if not run:
            self.phase, self.clear, self.window, self.done = 0, True, False, False
            return
        phase = self.phase
        self.phase = 0 if phase == READ else phase + 1
        self.clear = phase == READ
        self.window = 1 <= phase <= WINDOW
        self.done = phase == READ
        if phase == READ:
            self.count = self.fdiv_count
        if self.clear:
            self.armed = False
            self.fdiv_count = 0


class Detector:
    """lock_detector: synchronised pflag, clean cycles in a row, the last LOSS_SPAN flags, the last count."""

    def __init__(self):
        self.pflag_meta = False
        self.pflag_sync = False
        self.clean = 0
        self.history = [False] * LOSS_SPAN
        self.count_good = False

    def ready(self):
        return self.clean == CLEAN_CYCLES and self.count_good

    def loss(self, window):
        return (sum(self.history) >= LOSS_HIGHS
                or (window.done and not window_good(window.count)))

    def clock(self, pflag, restart, window):
        sync = self.pflag_sync
        self.pflag_sync = self.pflag_meta
        self.pflag_meta = bool(pflag)
        if restart:
            self.clean = 0
            self.history = [False] * LOSS_SPAN
            self.count_good = False
            return
        self.history = self.history[1:] + [sync]
        self.clean = 0 if sync else min(self.clean + 1, CLEAN_CYCLES)
        if window.done:
            self.count_good = window_good(window.count)


@dataclass
class Write:
    address: int
    value: int


class Controller:
    """The controller of rtl/, one reference edge a step.

    step(cycle) takes the period that has just ended (its pflag and divided
    edges) and returns the controls for the next one. A new controller is
    idle just out of reset, so that its first step is the sequencer's first
    edge, with settle_cycles edges of settle to go. Created with start set,
    as when start is written at once, it begins the search on the edge after
    settle falls, or on its first step when settle_cycles is 0.
    """

    def __init__(self, program=PROGRAM_RESET, swallow=SWALLOW_RESET, pump_code=PUMP_RESET,
                 auto_band=True, start=True, band=BAND_RESET, settle_cycles=SETTLE_CYCLES):
        if not 0 <= settle_cycles <= SETTLE_CYCLES:
            raise ModelError(f"settle_cycles = {settle_cycles} lies outside 0 to {SETTLE_CYCLES}")
        self.program = program
        self.swallow = swallow
        self.pump_code = pump_code
        self.auto_band = auto_band
        self.start = start
        self.standby_request = False
        self.band = band
        self.lost = False
        self.cfg_err = False
        self.cycles = 0
        self.lock_cycle = None
        self._writes = []
        self._status_read = False
        self._window_run = False
        self.window = CountWindow()
        self.detector = Detector()

        # sequencer registers
        self.step_name = "idle"
        self.timer = 0
        self.since_release = 0
        self.searching = False
        self.trial = 8
        self.stride = 4
        self.below = None
        self.above = None
        self.error_high = False
        self.error_seen = False
        self.retried = False
        self.from_standby = False
        self.manual = False
        self.stby = False
        self.preset = True
        self.div_rst = True
        self.settle = settle_cycles > 0
        self.settle_timer = SETTLE_CYCLES - settle_cycles

    @classmethod
    def released(cls, band, program=PROGRAM_RESET, swallow=SWALLOW_RESET, pump_code=PUMP_RESET,
                 from_standby=True):
        """A controller on the edge that releases div_rst, from standby exit unless told."""
        controller = cls(program, swallow, pump_code, band=band, settle_cycles=0)
        controller.step_name = "acquire"
        controller.from_standby = from_standby
        controller.preset = False
        controller.div_rst = False
        return controller

    # outputs

    @property
    def state(self):
        return self.step_name

    @property
    def code(self):
        return CODES.get(self.step_name, 1)

    @property
    def locked(self):
        return self.step_name == "locked"

    @property
    def cal_fail(self):
        return self.step_name == "failed"

    @property
    def busy(self):
        return self.step_name in BUSY

    def controls(self):
        return Controls(band=self.band, program=self.program, swallow=self.swallow,
                        pump_code=self.pump_code, standby=self.stby, preset=self.preset,
                        divider_reset=self.div_rst)

    # register bus, taken on the next step

    def write(self, address, value):
        self._writes.append(Write(address, value))

    def read_status(self):
        self._status_read = True

    # one reference edge

    def step(self, cycle):
        """Take the period that has just ended and return the controls for the next one."""
        if len(self._writes) > 1:
            raise ModelError("the register bus takes one transfer an edge")
        self.cycles += 1
        self.window.divided_edges(len(cycle.divided_edges))

        # sequencer, from the registers as they stand before the edge
        busy = self.busy
        writes, self._writes = self._writes, []
        divider_written = any(self._divider_valid(write) and not busy for write in writes
                              if write.address == 1)
        band_next, band_load, lost_set, restart = self._sequence(divider_written)

        # register block
        self.lost = lost_set or (self.lost and not self._status_read)
        self.cfg_err = self.cfg_err and not self._status_read
        self._status_read = False
        for write in writes:
            self._write(write, busy, band_load)
        if band_load:
            self.band = band_next

        # count window and lock detector
        self.detector.clock(cycle.pflag, restart, self.window)
        self.window.clock(self._window_run)

        # settle falls SETTLE_CYCLES edges after reset and stays low
        if self.settle:
            self.settle = self.settle_timer != SETTLE_CYCLES - 1
            self.settle_timer += 1

        if self.locked and self.lock_cycle is None:
            self.lock_cycle = self.cycles
        return self.controls()

    @staticmethod
    def _divider_valid(write):
        program, swallow = write.value & 7, (write.value >> 3) & 3
        return MODULUS_MIN <= 4 * program + swallow <= MODULUS_MAX and swallow < program

    def _write(self, write, busy, band_load):
        if write.address == 0:
            self.standby_request = bool(write.value & 1)
            self.auto_band = bool(write.value & 2)
            self.start = bool(write.value & 4)
        elif write.address == 1:
            if self._divider_valid(write) and not busy:
                self.program, self.swallow = write.value & 7, (write.value >> 3) & 3
            else:
                self.cfg_err = True
        elif write.address == 2:
            if busy or band_load:
                self.cfg_err = True
            else:
                self.band = write.value & 15
        elif write.address == 3:
            self.pump_code = write.value & 3

    def _sequence(self, divider_written):
        """One edge of the sequencer; returns band_next, band_load, lost_set and restart."""
        window, count = self.window, self.window.count
        above = count > WINDOW
        timed_out = self.since_release == LOCK_TIMEOUT
        early = self.since_release < LOCK_TIMEOUT
        self._window_run = ((self.step_name == "trial" and self.timer == TRIAL_SETTLE)
                            or self.step_name in ("acquire", "locked"))
        lock_ready = self.detector.ready()
        lock_loss = self.detector.loss(window)

        step = self.step_name
        following = step
        timer = self.timer
        since_release = self.since_release if timed_out else self.since_release + 1
        band = self.band
        band_next, band_load, lost_set, restart = band, False, False, False
        do_search = do_walk = do_finish = do_failed_try = False
        chosen = band
        below, above_pair = self.below, self.above
        trial, stride = self.trial, self.stride
        searching, retried = self.searching, self.retried
        from_standby, manual = self.from_standby, self.manual

        # keep the side of the last count error for the neighbour retry
        error_high, error_seen = self.error_high, self.error_seen
        if window.done and count_error(count):
            error_high, error_seen = above, True

        # the search waits for settle to fall
        if step == "idle":
            do_search = self.start and not self.settle

        elif step == "preset_wait":
            if timer != PRESET_SETTLE - 1:
                timer += 1
            else:
                timer = 0
                if searching:
                    following = "trial"
                    band_load, band_next = True, trial
                else:
                    following = "release_hold"

        elif step == "trial":
            if timer != TRIAL_SETTLE:
                timer += 1
            elif window.done:
                # bracket the target between the fastest band below it and the slowest above
                if above:
                    above_pair = (trial, count)
                else:
                    below = (trial, count)
                if above and trial == 0:
                    do_finish, chosen = True, 0
                elif not above and trial == BANDS - 1:
                    do_finish, chosen = True, BANDS - 1
                elif above_pair and below and above_pair[0] == below[0] + 1:
                    do_finish = True
                    below_distance = WINDOW - below[1]
                    above_distance = above_pair[1] - WINDOW
                    chosen = above_pair[0] if above_distance < below_distance else below[0]
                else:
                    trial = (trial - stride if above else trial + stride) % BANDS
                    stride = max(stride // 2, 1)
                    timer = 0
                    band_load, band_next = True, trial

        elif step == "release_hold":
            following = "release_drop"

        elif step == "release_drop":
            following = "acquire"
            since_release = 0
            restart = True
            manual = False

        elif step == "acquire":
            # a wait begun without auto band has no timeout, so setting auto band walks at once
            if not self.auto_band:
                manual = True
            if divider_written:
                do_search = True
            elif self.standby_request:
                following = "standby"
            elif lock_ready:
                following = "locked"
            elif self.auto_band and self.manual:
                do_walk = True
            elif self.auto_band and timed_out:
                do_failed_try = True

        elif step == "locked":
            if divider_written:
                do_search = True
            elif self.standby_request:
                following = "standby"
            elif lock_loss:
                lost_set = True
                if not self.auto_band:
                    following = "acquire"
                    manual = True
                elif early:
                    do_failed_try = True
                else:
                    do_walk = True

        elif step == "standby":
            if not self.standby_request:
                following = "wake"
                timer = 0

        elif step == "wake":
            if timer != WAKE_CYCLES - 1:
                timer += 1
            else:
                following = "acquire"
                timer = 0
                since_release = 0
                restart = True
                retried = False
                from_standby = True
                manual = False

        elif step == "failed":
            do_search = divider_written

        # failed try: after standby a walk, else the neighbour on the side of the
        # last count error once, or the held band when no count was in error
        if do_failed_try:
            edge = band == 0 if self.error_high else band == BANDS - 1
            if self.from_standby:
                do_walk = True
            elif self.retried or (self.error_seen and edge):
                following = "failed"
            else:
                following = "preset_wait"
                timer = 0
                searching = False
                retried = True
                band_load = True
                if self.error_seen:
                    band_next = band - 1 if self.error_high else band + 1

        # search from band 8, or walk from the held band; without auto band, release as held
        if do_search or do_walk:
            following = "preset_wait"
            timer = 0
            searching = self.auto_band
            trial = band if do_walk else 8
            stride = 1 if do_walk else 4
            below = above_pair = None
            retried = False
            from_standby = False

        # the chosen band's own search count sets the retry side until the loop reads one
        if do_finish:
            following = "release_hold"
            error_high = above_pair is not None and chosen == above_pair[0]
            error_seen = count_error(above_pair[1] if error_high else below[1])
            retried = False
            from_standby = False
            band_load, band_next = True, chosen

        if not self.start:
            following = "idle"

        # registered loop controls follow the next step
        self.stby = following == "standby"
        self.preset = following in PRESET_STEPS
        self.div_rst = following not in RUNNING_STEPS

        self.step_name = following
        self.timer, self.since_release = timer, since_release
        self.searching, self.trial, self.stride = searching, trial, stride
        self.below, self.above = below, above_pair
        self.error_high, self.error_seen, self.retried = error_high, error_seen, retried
        self.from_standby, self.manual = from_standby, manual
        return band_next, band_load, lost_set, restart


class LockDetector:
    """The lock rule alone from a release of div_rst: step(cycle) returns True while locked.

    It is the controller from that edge with auto band cleared, so that no
    timeout, retry or search acts and lock follows the RTL's own timing.
    """

    def __init__(self):
        self.controller = Controller.released(band=0)
        self.controller.auto_band = False

    @property
    def locked(self):
        return self.controller.locked

    @property
    def lost(self):
        return self.controller.lost

    def step(self, cycle):
        self.controller.step(cycle)
        return self.controller.locked
