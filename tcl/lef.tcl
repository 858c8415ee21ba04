foreach cell $cells {
    load $cell
    select top cell
    lef write ../build/lef/$cell.lef
}
quit -noprompt
