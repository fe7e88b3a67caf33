# References

The papers the cells and the sizing loop follow, copied unchanged from `../shared/references`
by `make refs` (a plain `cp`; nothing here is retyped or summarised).

| file | index entry |
|---|---|
| `000_9ded264f3220388c.txt` | see `INDEX.md`, row 000 (TSPC circuit technique: Fig. 13, Fig. 14, Section IV sizing) |
| `001_249ffb7a901e4442.txt` | see `INDEX.md`, row 001 (nine-transistor D-FF speed optimisation) |
| `INDEX.md` | the index copied with the papers: titles, authors, where to look |
