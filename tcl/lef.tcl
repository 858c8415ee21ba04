# Each pin offers the router its top layer only, and its lower layers go to
# OBS. The abstract has no cut layers, so a router's Via1 on the Metal1 of a
# pin that also has Metal2 could land on top of the cell's own Via1.
foreach cell $cells {
    load $cell
    select top cell
    lef write ../build/lef/$cell.lef -toplayer
}
quit -noprompt
