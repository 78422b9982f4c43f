"""Hand-over views written from the drawn layouts."""
