from measure import MeasureError

# steps are read in the first 5 ns after each clock edge
EDGE_WINDOW = 5e-9


def clock_edges(delay, period, stop):
    """Start of every clock ramp, rising and falling, from delay to stop."""
    if period <= 0 or delay < 0:
        raise MeasureError(f"clock delay {delay:g} and period {period:g} make no clock")
    edges = []
    edge = delay
    while edge <= stop:
        edges.append(edge)
        edge += period / 2
    return edges


def longest_edge_step(times, edges, window, tolerance=1e-12):
    """Longest accepted time step taken from a point within window after any clock edge.

    Returns the step and the edge it follows. times are the accepted time points of a
    transient, in order. The clock source puts a time point on each edge, which may round
    to just before the edge computed here, so steps from tolerance before it count too.
    """
    if len(times) < 2:
        raise MeasureError("no time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time points out of order")
    edges = [edge for edge in edges if times[0] <= edge - tolerance and edge + window <= times[-1]]
    if not edges:
        raise MeasureError("no clock edge inside the record")
    longest, where = 0.0, None
    index = 0
    for edge in edges:
        while index < len(times) - 1 and times[index] < edge - tolerance:
            index += 1
        while index < len(times) - 1 and times[index] < edge + window:
            step = times[index + 1] - times[index]
            if step > longest:
                longest, where = step, edge
            index += 1
    if where is None:
        raise MeasureError("no time point within the windows after the clock edges")
    return longest, where


def edge_step_after(times, delay, period, release, window=EDGE_WINDOW):
    """Longest accepted step within window after the clock edges that follow release, with
    the edge it follows. The clock rises at delay and has the given period."""
    edges = [edge for edge in clock_edges(delay, period, times[-1]) if edge > release]
    return longest_edge_step(times, edges, window)
