"""What a cell is: its folder's spec.toml, read and checked (spec.py), and one module per kind."""
