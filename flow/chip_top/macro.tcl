# Fixed place of the column
# The x keeps the logic pins on met2 tracks and the y puts the first pd pin on
# a met1 track. The macro pins of the top edge face the supply taps above.
place_macro -macro_name column -location {25.80 50.155} -orientation R0 -exact
