# picoskew review table

One row for each finding of the plan's design review (O1…O5, L1…L5, B1…B5 and the findings named
without expansion), with the test or bench run that guards it and its result, or the pending row
that says why not yet. All figures are from schematic runs (no block is drawn yet); a run is named
as `bench, corner, fclk` and was made with `signoff sim` on the configuration named, or by the
sign-off run in CI where the row says so.

| finding | what guards it | result |
|---|---|---|
REVIEW_ROWS
