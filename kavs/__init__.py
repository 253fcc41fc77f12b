"""kavsleepamp measuring code: raw-file reader, measurements, bench post scripts."""
