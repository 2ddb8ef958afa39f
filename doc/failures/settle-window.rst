Settling measured past the next step
====================================

The first ``settle`` post script handed the whole record after each edge to the
settling measurement. The output steps back 40 ns later, so the up step never
"settled" and the script failed. Each step is now measured on the record up to
the next switch update only, against the value settled just before that
update.
