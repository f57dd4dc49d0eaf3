// Mesh weights and coupling
#pragma once

#include <array>
#include <complex>
#include <vector>

#include <Eigen/Dense>

namespace zebrel::model {

enum class WeightSet { unidirectional, bidirectional };

// Channel weights (0, 1, 2 or 4, N W S E) of one position. The reference node weighs the
// reference on channel N by 4 in both sets.
struct NodeWeights {
    bool reference = false;
    std::array<int, 4> unidirectional{};
    std::array<int, 4> bidirectional{};
};

NodeWeights plan_weights(int rows, int columns, int row, int column);

// Register code of a weight set: 2 bits a channel, N in 1:0, codes 0..3 weigh by 0, 1, 2, 4.
unsigned weight_code(const std::array<int, 4>& weights);

// M = I - A, where row i of A holds node i's weights over 4 on its neighbours' columns. A mode of
// eigenvalue lambda sees lambda times a single node's loop gain.
Eigen::MatrixXd coupling_matrix(int rows, int columns, WeightSet set);

std::vector<std::complex<double>> eigenvalues(const Eigen::MatrixXd& matrix);

}  // namespace zebrel::model
