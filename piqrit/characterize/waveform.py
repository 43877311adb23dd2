class Pwl:
    """A piecewise-linear source built edge by edge, times in seconds."""

    def __init__(self, level):
        self.points = [(0.0, float(level))]

    @property
    def level(self):
        return self.points[-1][1]

    @property
    def end(self):
        return self.points[-1][0]

    def ramp(self, start, duration, level):
        if start < self.end:
            raise ValueError(f"ramp at {start:.6g} s starts before the previous point at {self.end:.6g} s")
        if duration <= 0:
            raise ValueError("a ramp needs a positive duration")
        if start > self.end:
            self.points.append((start, self.level))
        self.points.append((start + duration, float(level)))
        return start + duration / 2

    def ramp_at(self, middle, duration, level):
        """A straight ramp whose midpoint lies at the given time; returns the midpoint."""
        self.ramp(middle - duration / 2, duration, level)
        return middle

    def pulse(self, middle_rise, width, duration, high, low):
        """A pulse of the given 50 % width; narrower than its ramp it becomes a triangle."""
        if width >= duration:
            self.ramp_at(middle_rise, duration, high)
            self.ramp_at(middle_rise + width, duration, low)
            return
        swing = high - low
        peak = low + swing * (0.5 + 0.5 * max(width, 0.0) / duration)
        rise_time = duration * (peak - low) / swing
        start = middle_rise - duration / 2
        self.ramp(start, rise_time, peak)
        self.ramp(start + rise_time, rise_time, low)

    def complement(self, high):
        """The same edges between the other rails, as a pin's complement carries them."""
        wave = Pwl(high - self.points[0][1])
        wave.points = [(time, high - level) for time, level in self.points]
        return wave

    def flat(self):
        return [value for point in self.points for value in point]
