"""What every concern uses: paths, errors, result files, the kit, the corner table, schematics
and the library's cells."""
