// ----------------------------------------------------------------------------
// delay_table.cpp   Strobe delay figures from a delay table
// ----------------------------------------------------------------------------
#include "delay_table.hpp"

#include <cstdio>
#include <exception>

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: delay_table TABLE\n");
        return 1;
    }

    try {
        kg::DelayFigures figures = kg::delay_figures(kg::read_delay_table(argv[1]));
        std::printf("delay_range_ps = %.3f\n", figures.range_ps);
        std::printf("delay_step_max_ps = %.3f\n", figures.step_max_ps);
        std::printf("delay_backward_steps = %d\n", figures.backward_steps);
        std::printf("insertion_code0_even_ps = %.3f\n", figures.insertion_even_ps);
        std::printf("insertion_code0_odd_ps = %.3f\n", figures.insertion_odd_ps);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "delay_table: %s\n", error.what());
        return 1;
    }
    return 0;
}
