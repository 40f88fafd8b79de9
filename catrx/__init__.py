"""catrx receiver lane: bench and measurement code."""
