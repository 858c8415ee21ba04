foreach cell $cells {
    load $cell
    select top cell
    gds write ../build/gds/$cell.gds
}
quit -noprompt
