def crossing(time, signal, level):
    """Time of the first sample at or past level, interpolated back to the sample before it."""
    rising = signal[0] < level
    for index in range(1, len(time)):
        if (signal[index] >= level) if rising else (signal[index] <= level):
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise AssertionError(f"signal never reaches {level} V")
