"""Frequency monitor"""

from dataclasses import dataclass

from .lockdet import check_bit, check_word, window_target

COUNT_MAX = 1023
THRESHOLD = 2


@dataclass(frozen=True)
class MonitorOutput:
    """Registered outputs just after one rising edge."""

    armed: int
    alarm: int
    last_count: int
    alarm_count: int


class Monitor:
    """timbre_monitor: compares every 64-cycle count with 16 N from the first lock on.

    arm sets armed and disarm (a restart or a change of N) clears it, with
    disarm winning. While armed, a window whose count differs from 16 N by
    threshold or more raises the alarm, which holds until clear_alarm. A raise
    in the cycle of clear_alarm wins. last_count follows every window and
    alarm_count keeps the count of the window that raised the alarm.
    """

    def __init__(self):
        self.armed = 0
        self.alarm = 0
        self.last_count = 0
        self.alarm_count = 0

    def output(self):
        return MonitorOutput(self.armed, self.alarm, self.last_count, self.alarm_count)

    def clock(self, arm, disarm, n16, threshold, window_done, window_count, clear_alarm):
        """Take one rising edge with the inputs of the cycle before it."""
        arm = check_bit("arm", arm)
        disarm = check_bit("disarm", disarm)
        n16 = check_bit("n16", n16)
        window_done = check_bit("window_done", window_done)
        clear_alarm = check_bit("clear_alarm", clear_alarm)
        threshold = check_word("threshold", threshold, 15)
        window_count = check_word("window_count", window_count, COUNT_MAX)

        # Compare while armed
        raise_alarm = self.armed and window_done and abs(window_count - window_target(n16)) >= threshold

        # Arm, compare and hold the alarm until it is read
        if disarm:
            self.armed = 0
        elif arm:
            self.armed = 1
        if window_done:
            self.last_count = window_count
        if raise_alarm and (not self.alarm or clear_alarm):
            self.alarm_count = window_count
        self.alarm = int(raise_alarm or (self.alarm and not clear_alarm))
        return self.output()
