# Detailed routing routes every net once and then repairs only around violations, because the router's own
# schedule reroutes every net in its first three iterations. The repair rows are the router's own iterations
# 3 to 64 (ripup mode 0 repairs at violations, 1 rips up every net, 2 also rips up nets near violations).
rename detailed_route stock_detailed_route

proc detailed_route {args} {
    # A later call, such as the reroute after an antenna repair, keeps the routed nets (ripup mode 3) and
    # runs pin access again for the inserted diodes. The first call takes pin access from global routing.
    if {[info exists ::first_route_done]} {
        stock_detailed_route {*}$args -single_step_dr
        set first_mode 3
    } else {
        stock_detailed_route {*}$args -single_step_dr -no_pin_access
        set first_mode 1
        set ::first_route_done 1
    }

    # INITIAL ROUTE
    drt::step_dr 7 0 3 8 0 8 0.95 $first_mode 1

    # REPAIR
    # size, offset, maze iterations, DRC cost, marker cost, fixed-shape cost, marker decay, ripup mode
    set repairs {
        {7 0 8 8 32 16 0.95 0}
        {7 -1 8 8 32 16 0.95 0}
        {7 -2 8 8 32 16 0.95 0}
        {7 -3 8 8 32 16 0.95 0}
        {7 -4 8 8 32 16 0.95 0}
        {7 -5 8 8 32 16 0.95 0}
        {7 -6 8 8 32 16 0.95 0}
        {7 0 8 16 32 24 0.95 0}
        {7 -1 8 16 32 24 0.95 0}
        {7 -2 8 16 32 24 0.95 0}
        {7 -3 8 16 32 24 0.95 0}
        {7 -4 8 16 32 24 0.95 0}
        {7 -5 8 16 32 32 0.95 0}
        {7 -6 8 16 32 32 0.95 0}
        {7 -3 8 8 32 32 0.95 1}
        {7 0 8 32 32 32 0.95 0}
        {7 -1 8 32 32 32 0.95 0}
        {7 -2 8 32 32 80 0.95 0}
        {7 -3 8 32 32 80 0.95 0}
        {7 -4 8 32 32 80 0.95 0}
        {7 -5 8 8 32 80 0.95 2}
        {7 -6 8 32 32 80 0.95 0}
        {5 -2 8 8 32 80 0.95 1}
        {7 0 8 64 64 80 0.95 0}
        {7 -1 8 64 64 80 0.95 0}
        {7 -2 8 64 64 80 0.95 0}
        {7 -3 8 64 64 80 0.95 0}
        {7 -4 8 8 32 400 0.95 2}
        {7 -5 8 64 64 400 0.95 0}
        {7 -6 8 64 64 400 0.95 0}
        {3 -1 8 8 32 400 0.95 1}
        {7 0 8 128 128 400 0.95 0}
        {7 -1 8 128 128 400 0.95 0}
        {7 -2 8 128 128 400 0.95 0}
        {7 -3 8 8 32 400 0.95 2}
        {7 -4 8 128 128 400 0.95 0}
        {7 -5 8 128 128 400 0.95 0}
        {7 -6 8 128 128 800 0.99 0}
        {3 -2 8 8 32 800 0.99 1}
        {7 0 16 128 128 800 0.99 0}
        {7 -1 16 128 128 800 0.99 0}
        {7 -2 16 8 32 800 0.99 2}
        {7 -3 16 128 128 800 0.99 0}
        {7 -4 16 128 128 800 0.99 0}
        {7 -5 16 128 128 800 0.99 0}
        {7 -6 16 128 128 800 0.99 0}
        {3 0 8 8 32 800 0.99 1}
        {7 0 32 256 256 800 0.999 0}
        {7 -1 32 8 32 800 0.999 2}
        {7 -2 32 256 256 800 0.999 0}
        {7 -3 32 256 256 800 0.999 0}
        {7 -4 32 256 256 800 0.999 0}
        {7 -5 32 256 256 800 0.999 0}
        {7 -6 32 256 256 800 0.999 0}
        {3 -1 8 8 32 800 0.999 1}
        {7 0 64 8 32 800 0.999 2}
        {7 -1 64 512 512 800 0.999 0}
        {7 -2 64 512 512 800 0.999 0}
        {7 -3 64 512 512 800 0.999 0}
        {7 -4 64 512 512 800 0.999 0}
        {7 -5 64 512 512 800 0.999 0}
        {7 -6 64 512 512 800 0.999 0}
    }
    foreach repair $repairs {
        if {[drt::detailed_route_num_drvs] == 0} {
            break
        }
        drt::step_dr {*}$repair 0
    }
    drt::step_end
}
