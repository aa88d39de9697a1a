# ==============================================================================
# search.mk  On-chip search of every unary cell at typical
# ==============================================================================
# A recorded run, not a sign-off row: the sign-off run of trim_cosim keeps
# cells 0, 7 and 14. The record in runs/search/ is committed.

.PHONY: search

search: all
	$(PYTHON) scripts/search_record.py --corner typical --out build/search --record runs/search/typical.md
