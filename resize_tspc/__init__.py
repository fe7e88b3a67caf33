"""resize-tspc: sized TSPC cells for IHP SG13G2, drawn, checked and measured after extraction."""
__version__ = "0.1.0"
