"""zapnotch analog filter measurements."""
