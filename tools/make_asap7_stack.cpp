// ASAP7 stack file generator
#include <fstream>
#include <iostream>

#include <fmt/format.h>

#include "common/error.h"
#include "kit/kit.h"
#include "wire/wire.h"

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: make_asap7_stack OUTPUT.toml\n";
        return 2;
    }
    const std::string output = argv[1];

    try {
        // Build the text from the LEF
        const imtide::kit::Kit kit = imtide::kit::Kit::open("asap7");
        const std::string text = imtide::wire::asap7_stack_text(kit);

        // Write it
        std::ofstream out(output, std::ios::binary);
        out << text;
        out.close();
        if (!out) throw imtide::Error(fmt::format("cannot write {}", output));
        std::cout << fmt::format("make_asap7_stack: wrote {} from {}\n", output, kit.tech_lef());
    } catch (const std::exception& error) {
        std::cerr << "make_asap7_stack: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
