// imtide command line
#include <iostream>

int main(int argc, char** argv) {
    std::cout << "imtide\n";
    return 0;
}
