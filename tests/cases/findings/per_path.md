# Per-path results

Made by `make per-path (bin/dicorel scripts/correlate_paths.tcl -lib_dir lib -out reports/per_path.md)`.

Each register-to-register path is timed by report_checks and simulated whole in
its write_path_spice deck.

## Path gate

No path of our Liberty runs only through our cells, so the gate holds no path.
